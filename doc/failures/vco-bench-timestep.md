# VCO testbench aborted on a long time step in the slow bands

Symptom: with the time step scaled to the band period and capped at 9 ps, the tt tuning run stopped
with "Timestep too small ... trouble with node en" in band 12 (at 13.6 ns) and band 14 (at 1.7 ns).
The same deck passed at ss.

Cause: not traced to a circuit fault. The step collapsed to about 1e-23 s on the enable node, which
carries the gate of the 1000-fin enable device, and it only happened with steps above about 7 ps.

Fix: the step cap was lowered to 6 ps. Bands 12 and 14 then ran at tt and read 3.59 to 4.36 GHz and
3.08 to 3.76 GHz.

Run: benches/vco/run.py --corner tt, build/vco/tt/tuning0/tuning.log, then the two bands alone in
build/vco/p2/chk_tt_12 and chk_tt_14.
