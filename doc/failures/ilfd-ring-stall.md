# ILFD ring stalling at high tail current

**Symptom.** A ring with its latch inverters at half the strength of the forward inverters (l=20n) oscillated at low tail current and sat still at higher current, with all four outputs at the same DC level of about 0.45 V.

**Cause.** A two-stage ring only meets the oscillation condition while the latch conductance beats the output conductance of each stage. As the virtual supply rose, the forward devices gained more than the weak latch, and the symmetric operating point became stable.

**Fix.** The latch inverters were made as strong as the forward inverters, with l=40n, and that ring oscillated from code 0 to code 63 at tt (0.82 to 4.66 GHz). The present cell keeps the equal latch at l=20n with slvt devices. At code 0 every leg is off and the bleeder pulls the ring supply down, and the ring free-runs at code 2, the lowest code the ILFD testbench runs, at every corner.

**Run.** Exploration decks of the bare ring at tt with tail currents of 100 to 1600 µA, without injection.
