# VCO footer in triode, no tuning from the control path

Symptom: the first ring (inverters nmos_lvt nfin=12, pmos_lvt nfin=16) ran at 15.8 GHz in band 0 and
its supply current stayed at 1.6 mA from vctrl 0.15 V to 0.55 V. Frequency moved only 7% over the
range, and that came from the swing, not from the current.

Cause: the ring could not draw the current that the footer offered, so the virtual ground vs settled at
0.05 to 0.14 V and every footer device sat in triode. A starved ring only follows its footer when the
footer is the weaker element.

Fix: the inverters and latches were made about 24 times wider (nfin=288/384, latch 116/154), which
lifts vs to about 0.25 V and keeps the control devices in saturation. The extra device capacitance
replaced part of the fixed capacitor.

Run: prototype transients at tt, band 0, 8 and 15, vctrl 0.15/0.35/0.55 V, in build/vco/proto.
