# ILFD ring swing against the tail DAC's headroom

**Symptom.** A ring whose supply node sits at 0.55 V or more at the operating code left the tail DAC
too little voltage at ss. With PMOS mirror legs (1 fin a unit, l=40n, 10 µA a fin) the free-running
frequency flattened from code 16 upward (tt: 2.28 GHz at code 16, 3.42 GHz at code 60, supply node
0.49 to 0.61 V), and at ss no code reached 2 GHz. With full-gate switched PMOS legs it flattened sooner
(tt: 3.34 to 4.05 GHz from code 16 to 63).

**Cause.** vdd is 0.665 V at ss, so a ring supply of 0.55 V leaves about 0.11 V across the DAC. A
mirror leg at a density that keeps its own 15 mV offset near 2 codes on the largest leg needs about
0.2 V of overdrive and as much drain voltage, so the legs fall into triode and the code adds
conductance instead of current. Lower densities keep the legs saturated but raise the offset of the
32-unit leg to about 15 % of its current, near 5 codes. The three aims (swing, leg offset, bracketing
the window at every corner and rate) cannot all be met on 0.7 V with a supply-starved ring.

**Fix.** Partial. The DAC is now made of resistor legs behind full-gate switches (attempts 3 to 5 in
ilfd-mismatch-budget.md), which takes the leg offsets out. The flattening near vdd remains, so the
swing target of 0.55 V is not met. The present cell swings 0.43 V at tt, 0.47 V at ss and 0.41 V at
ff at its 6.4 GHz centre code (half the differential peak to peak, `python3 benches/ilfd/run.py` at
each corner).

**Run.** freecurve.py in build/ilfd/explore at tt, ss and ff (candidates m1 to m3, a1, q1 and q2).
