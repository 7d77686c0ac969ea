# VCO bank cells half on after start-up

Symptom: band 0 at tt ran at 6.3 GHz when the ring was started by a small kick, and at 8.9 GHz when
it was started from a forced initial state. Kvco at the bottom of the range was about three times
its normal value in the kicked run.

Cause: the switch nodes of the bank were biased to vss through 200 kΩ. While the ring is disabled
its outputs sit near vdd, and when it starts their common mode falls to about 0.48 V. The floating
nodes of the off cells followed that step down to about −0.36 V, so their switches (gate at 0 V)
conducted and the cells were partly connected until the resistors recovered them, which takes tens
of nanoseconds.

Fix: each switch node is now biased from the complement of its own bit (four small inverters in the
cell). An off node rests near vdd and stays above 0 V after the common-mode step.

Run: benches/vco/run.py --corner tt, band 0 deck in build/vco/tt/tuning0, compared with the same
deck started with .ic on the first stage.
