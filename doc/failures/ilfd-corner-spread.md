# ILFD window past code 63 at ss

**Symptom.** With the first round's resistor-leg cell, the 6.4 GHz window at ss ran from code 26 past
code 63, so it was not bracketed. Its free-running frequency at ss flattened at 3.25 GHz by code 63,
while the same cell ran 8.9 GHz at ff at code 63 and 5.6 GHz at ff already at code 16. The third
round met the same wall again: with a 4-fin injector on the second round's DAC, the 6.4 GHz window at
ss still locked at code 62.

**Cause.** At one ring supply the ring ran 2.6 times faster at ff than at ss (slvt ring with 50 fF
passive caps, 0.55 V: 1.83 GHz at ss, 4.76 GHz at ff). A third of that spread came from the passive
output caps, which are 1.2 times larger at ss and 0.8 times at ff, on top of slower devices at ss. The
resistor legs add the same factor again in conductance. A 6-bit linear leg law spans about 20 to 1 in
conductance between codes 3 and 60, and the ss top then needed the ring supply within 30 mV of the
0.665 V supply. A stronger injector widens the lock range upward, and at ss the ring on the full
supply runs only about 4 GHz, so the top codes must bring the ring supply close to vdd.

**Fix.** The output load is gate capacitance (NMOS and PMOS capacitors on each output). Gate
capacitance is 0.83 times its tt value at ss and 1.26 times at ff, against the devices, so at one
supply the ring's frequency spreads only from 0.84 (ss) to 1.15 (ff) of tt. A bleeder from the ring
supply to ground takes most of the DAC current at the low codes and pulls them toward the ring's
threshold, which keeps the 4.8 GHz window off the bottom codes at ff. For the 5-fin injector of the
present cell the unit leg is 2 kΩ behind 32 fins of switch a unit, the bleeder 700 Ω and the load 350
fins, so code 63 runs the ring at 3.85 GHz at ss. The windows under the testbench drive are:

| Corner | 6.4 GHz | 5.6 GHz | 4.8 GHz |
|---|---|---|---|
| tt | 5–19 | 5–14 | 4–11 |
| ss | 5–45 | 5–24 | 4–15 |
| ff | 5–13 | 5–11 | 4–9 |

The law is still steep at the low codes, so the 4.8 GHz window at ff is six codes wide, and the codes
above 45 are not used at any corner. A series resistor string would spread the codes better but
needs switches of a few ohms at the top of the range.

**Run.** fv.py, iv.py, model.py, opt.py and win.py in build/ilfd2/explore (tt, ss, ff) for the load and
the first DAC; model.py, opt4.py and edge.py in build/ilfd3/explore for the present DAC; then
`python3 benches/ilfd/run.py --corner tt --seeds 12`, `--corner ss` and `--corner ff` on the present
cell (schematic).
