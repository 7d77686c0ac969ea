# ILFD testbench stopped at ss, 0.665 V, −40 °C

**Symptom.** At the ss_cold crossing the ilfd testbench stopped on its first step with "only 2 rising
edges in the window, 3 needed". Once that was mended, it stopped again in the 4.8 GHz high-edge search
with "Transient op failed, timestep too small" at code 14.

**Cause.** Both are limits of the testbench, not of the cell. The free-running curve measures each
code over a 9 ns window and needed three rising edges, so it read down to about 0.25 GHz. At this
crossing the ring at code 2 runs at 0.21 GHz (one period of 4.84 ns, with 0.46 V of differential
swing), which is the low end of the tail DAC at the cold slow crossing and lies far below every lock
window. The second stop is the operating point of the divider deck at −40 °C, which fails gmin and
source stepping at the centre code (14) with singular-matrix warnings on the gate-capacitor devices.
The deck's 1 ps retry does not apply to an operating-point failure.

**Fix.** The free-running frequency is now taken from one period when the window holds only two
rising edges, which gives the same figure wherever it holds three or more. A divider deck that stops
on a tiny time step, in the transient or in its operating point, is now run again at 1 ps and then
once more at 1 ps with a 10 GΩ shunt on every node. At tt_cold the shunted deck still stalled at
2.5 ps and ran at 1 ps, hence the order. With both changes the testbench passes at ss_cold (windows
6 to 23, 6 to 17 and 5 to 14 at 6.4, 5.6 and 4.8 GHz, lock range −24.0 % and +48.0 % at the centre
code) and at tt_cold. No caller keeps going after a failed divider deck, so no figure at tt, ss or ff
can change.
