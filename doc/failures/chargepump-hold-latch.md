# Hold let an up pulse through the switch latch

**Symptom.** DC operating points with hold high and up high gave 11.9 to 48.9 µA through vctrl at ss.

**Cause.** Hold only cleared the latch's set input. With up high the latch has two stable states, and
an up pulse already running when hold rises keeps its output switch closed until up falls. A PFD with
a stuck up (no fb edge) would pump through the whole hold.

**Fix.** Hold also enters the gates that drive the idle switches (NOR3 and NAND3), so it forces
both pairs to the idle node whatever up and dn do. The bench's hold sweeps then give under 12 nA at ss,
most of it the preset switches' leakage at 110 °C.

**Run.** DC operating points of the candidate cell at ss, codes 0, 5 and 15, in
build/chargepump/explore; the fixed cell with `python3 benches/chargepump/run.py --corner ss`.
