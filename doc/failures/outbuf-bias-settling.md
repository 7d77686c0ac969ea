# Output buffer bias still moving when the edges were measured

**Symptom.** With 200 kΩ bias resistors and 20 fF coupling capacitors, the edge shift from 15 mV on
a first-stage device kept changing with the settling time of the testbench: at tt, Nan_p moved the
rising edge by −0.20 ps when measured after 6 ns and by −0.25 ps after 10 ns, and Nap_n went the
other way (−0.22 to −0.195 ps). Shorter settling made the cell look better than it is.

**Cause.** The first-stage bias settles with the resistor's time constant, 4 ns. The part of an
offset that the bias loop cancels is a slow move of the gate bias, so a run that stops early reads a
partly cancelled shift.

**Fix.** The bias resistors are 50 kΩ, a 1 ns time constant. With them Nan_p read −0.258, −0.264 and
−0.267 ps after 3, 4 and 6 ns and −0.27 ps after 10 and 16 ns, where that version of the deck
resolved only 0.01 ps (outbuf-bench-precision.md). With the present deck at ff, 5 and 10 ns agree
within 0.001 ps on Nap_p and Nan_p, and the testbench settles for 5 ns. The gate now droops by about
55 mV between edges at 3.2 GHz (0.35 V across 50 kΩ for half a period into 20 fF).

**Run.** `settle_check.py` and `settle_check2.py` in build/outbuf (the testbench deck at tt and ff
with settling times of 2 to 16 ns, cells with 200 kΩ and 50 kΩ).
