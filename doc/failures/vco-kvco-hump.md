# VCO gain peaked at mid-range with slvt control devices

Symptom: with nmos_slvt and pmos_slvt control devices (nfin=45 and 30), local Kvco at 0.15 V and
0.55 V was 0.61 of its value at 0.35 V in band 8 at tt, outside the ±30% that the loop design needs.

Cause: both devices were well on at mid-range, so their slopes added there, while each end had
only one device left and the nmos was close to triode at the top.

Fix: both control devices were changed to lvt with equal size (nfin=50). The higher thresholds
shift the nmos slope up and the pmos slope down in vctrl, and their sum became flat to 0.79..1.02 of
the mid value in band 8 at tt.

Run: prototype transients at tt, band 8, vctrl 0.15 V to 0.55 V in 50 mV steps, in build/vco/proto.
