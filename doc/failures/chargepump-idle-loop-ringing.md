# The mismatch run stopped on its settle check

**Symptom.** The chargepump testbench's mismatch run stopped at sample 3 at tt, because the charge
per cycle of its equal-pulse run had not settled (the last two of five cycles must agree within
0.2 ps of Icp). With the rebuilt reference the tt run passed, but at ss sample 4 read −12.35 then
−12.58 ps, and at ff the starting operating point of sample 2 did not converge.

**Cause.** The idle-node loop has two integrators, Cbp on the up gate and the 100 fF on the idle
node, and little else. With the amplifier's 10 µS and the up source's 0.7 mS at code 3 it crosses
over near 85 MHz with almost no phase margin, so the first pulses start a ring of about 15 ns period
that takes some 100 ns to die away. In a 16-cycle run of the ss sample 4 at vmid the cycle charge
wandered between −0.238 and −0.249 fC with that period. A longer run would have settled the check,
but at about 45 s of CPU more a sample and level.

**Fix.** A 15 kΩ resistor in series with Cbp puts a zero near the crossover. The same 16-cycle run
then moves by 1.1, 0.7 and 0.5 aC over its first cycles after the start and by under 0.1 aC from the
seventh on. 7.5 kΩ left a small ring and 30 kΩ settled like 15 kΩ. The settle check is unchanged:
the run at vmid now gives its figure from the last two of four cycles after release.

For the ff operating point, a pulse run that fails from scratch is run again with the DC decks'
10 GΩ node shunt and the switch latches' idle state as a guess, then with `noopiter` as well. The
shunt takes about 0.1 aC a cycle from vctrl. A run that fails all three still fails the testbench.

**Run.** `python3 benches/chargepump/run.py --corner ss --mismatch` and `--corner ff --mismatch`;
the 16-cycle runs were copies of sample 4's release deck at ss with Cbp in series with 0, 7.5, 15
and 30 kΩ, in build/explore.
