# ILFD transient stalling at a 3 ps step

**Symptom.** The free-running divider run at code 32, tt, aborted with "Timestep too small", first at node ib (2.52 ns) and, once a cap sat on ib, at node vdd (1.47 ns). The same deck ran through at 2.5 ps and at 1 ps.

**Cause.** The failure came at the same instant for every tolerance setting we tried, so it is a step-size pathology of trap with the OSDI devices rather than a real event in the circuit. The bare mirror gate nodes (ib, nbias) carried only wire load and were very stiff.

**Fix.** We bypassed ib, nbias and the header gate with small caps, which is also the right thing for ring ripple on the tail. The present cell has no nbias or header, and keeps the cap on ib. The testbench now uses a 2.5 ps maximum step and retries a run once at 1 ps when, and only when, ngspice reports a step too small.

**Run.** The free-running divider deck at code 32, tt, with maximum steps of 3, 2.5, 2 and 1.5 ps.
