# ILFD injection overpowering the ring

**Symptom.** With a light ring (4 fins per device, 2 fF per output) and the injector at nmos_lvt l=20n nfin=4, the divider stayed at exactly 3.2 GHz for free-running frequencies from below 3.0 GHz up to about 9 GHz. The lock range was wider than the DAC could ever bracket, so no corner could have both lock edges inside codes 0 to 63.

**Cause.** The ring was starved to a few tens of microamps to run at 3.2 GHz, while the injector sees 0.5 to 0.7 V of gate drive because the ring outputs sit between 0 V and a virtual supply of about 0.4 V. The injector then simply clocks the ring like a latch pair and no longer acts as a small perturbation.

**Fix.** We made the ring carry more current at the same frequency (32 fins per device, 32 fF on each output) and cut the injector to nfin=2. The lock range at tt became about -15% to +15% of the output frequency, with the edges at 6.4 GHz at codes 18 and 34. The present cell carries a 5-fin injector against 12-fin slvt ring devices and gate-capacitance loads (ilfd-mismatch-budget, attempt 5).

**Run.** Exploration decks of the bare ring with an ideal reference into a PMOS mirror, sweeping the tail current at 6.4 GHz injection, tt, and the ilfd testbench at tt for the final sizes.
