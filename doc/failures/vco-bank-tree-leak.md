# Band 7 cells leaking through a half-biased switch tree

Symptom: band 7 (code 0111) had a local Kvco of 1.46 times its mid value at vctrl 0.15 V at tt, and its
frequency was still creeping up by about 1% a nanosecond when the first control level was measured.
Bands 3 and 11 ran about 1% slow.

Cause: in band 7 the bit-3 switch is off but the bit-2, bit-1 and bit-0 switches below it are on, so
the whole bit-3 tree is one node. Its own resistor pulled it to vdd, and the seven child resistors
(equal values, from the complements of on bits) pulled it to vss, so it sat near 90 mV. The ring swing
coupled through the cells took it below ground, the bit-3 switch conducted on every cycle and part of
the largest cells joined the band until rectification charged the node up.

Fix: the bias resistor now grows tenfold with depth in the tree (20 kΩ for a single-bit node up to
20 MΩ for the four-bit node), so a tree whose parent switch is off stays near vdd. Biasing every node
from the first bit of its chain was rejected because it leaves an isolated child (bit 3 on, bit 2 off)
at vss with the same leak.

Run: build/vco/p2/proto.py, bands 3, 7 and 11 at tt, compared with benches/vco/run.py --corner tt of
the earlier cut (build/vco/tt/tuning0/band7.txt).
