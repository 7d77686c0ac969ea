# Loop testbench over its CPU budget

## Symptom

At tt the loop testbench used 1453 CPU seconds with a 0.25 µs settling run and 1711 s with the 0.4 µs
run of the previous round, against 900 s a corner. By part (0.25 µs run): VCO 67 s, ILFD probes 367 s,
vctrl trim 176 s, settling run 393 s, transistor run 448 s.

## Cause

Every part is bound by its maximum step. The ILFD probes and the trim run the drive top (about 320
devices) at 2.5 and 2 ps, the settling run holds the pump, PFD and bias at 2 ps for 0.2 to 0.4 µs (see
`loop-settling-timestep.md`), and the transistor run holds about 450 devices for 34 ns. The CPU time
of one run also grows with the load of the machine. The same ILFD probe took 32.5 s alone and about
60 s with six other ngspice runs beside it.

## Fix

The ILFD probes run on a deck without PFD, pump, divider and calibration path, with each buffer cut
to its first stage (see `loop-ilfd-vco-drive.md`), and the settling run is 0.2 µs long. Its last 20
cycles no longer decide the lock figure, because the static offset now enters that figure directly
(see `loop-pump-soft-zone.md`). A shorter settling run does not work: at ss the cycle charge first
changed sign 151 ns after the start.

With both changes the bench took 1090 s at tt (VCO 80 s, ILFD probes 93 s, trim 183 s, settling run
335 s, transistor run 398 s) and 904 s at ss, each beside five to six other ngspice runs. The final
runs, two at a time, took 1169 s at tt, 1021 s at ss, 1023 s at tt with the doubled wire and 2256 s
at ff, where the settling and transistor runs both stalled and ran again at half the step (see
`loop-ff-timestep.md`). The budget is not met at any corner. The trim, the settling run and the
transistor run are each bound by the maximum step, and what is left to cut is the length of the runs
that the figures need.

## With the pump's idle capacitor

The pump now settles the loop within about 70 ns (`loop-pump-soft-zone.md`), so the settling run is
0.15 µs long. Cut to 150 ns, the 0.2 µs runs at tt, ss and ff gave the same static offset, start error
and correction figures, and their largest error over the last 20 cycles rose from 0.8 to 2.5 ps at
tt, fell from 2.1 to 1.5 ps at ss and rose from 1.4 to 4.5 ps at ff, below the static offset or the
transistor run's error at every corner, so no lock figure moved. The transistor run at ff uses a
1.2 ps step, which avoids the stall at 1.5 ps and the retry at 0.75 ps (`loop-ff-timestep.md`). With
both changes the ff bench took 1635 s (settling run 481 s, transistor run 742 s) beside about sixteen
other ngspice runs on eight cores, against 1844 s (353 s and 1120 s) for the run before them, which
had fewer runs beside it.

## Cut toward 650 s a run

The share of the loop testbench is now 650 s a run, against 1013 (tt), 878 (ss), 1445 (ff) and
1007 s (tt, wire_div 2) in the last clean-clone CI. Run pinned to two cores beside three other
benches, the same revision took 402 s at tt and 571 s at ff, so the CI figures carry a load factor of
about 2.5. Every deck is bound by its maximum step (the transistor run at tt writes 15,222 points for
30.1 ns at 2 ps), so its CPU is its cost a simulated nanosecond times the time that its figures need.
From the two-core runs of that revision:

| Deck | Step, tt / ff (ps) | CPU a ns, tt / ff (s) | Time needed, tt / ff (ns) | Why |
| --- | --- | --- | --- | --- |
| VCO band counts and one tuning row | 3.7 to 4.9 / 3 | about 0.9 / 1.4 | 27 / 32 | four counts of 4 ns and one row |
| ILFD probes and their operating points | 2.5 / 1.875 | 1.4 / 2.6 | 21 | six probes of 3.5 ns |
| vctrl trim (drive top) | 2 / 1.2 | 3.9 / 4.2 | 16 / 12 | four runs of 4 ns at tt, three at ff |
| settling run | 2 | 0.63 / 0.71 | 120 | crossing of the offset at cycle 21 (tt) and 17 (ff), then 20 cycles of lock window and 7 or more to spare |
| hold run (loop top) | 2 / 1.2 | 4.0 / 6.3 | 3.25 | 1.5 ns of drift after 0.5 ns, then the first fb edge 0.5 to 0.65 ns after the restart |
| transistor run (loop top) | 2 / 1.2 | 4.5 / 6.3 | 28.9 | 2 ns of hold, the first ref edge, then 10.5 periods |

That is 26 + 29 + 62 + 76 + 13 + 130 = 336 s at tt and 42 + 54 + 50 + 85 + 20 + 182 = 433 s at ff,
under the share on two cores as measured here, but about 840 and 1080 s with the CI's load factor of
2.5. The transistor run alone needs 130 s at tt (330 s with that factor), so the share is not held in
a CI run as loaded as the last one. What is left to cut is the ten-cycle transistor window, which the
specification's two-run form requires, and its step, which stalls above 2 ps at tt and above 1.2 ps
at ff.

The cuts, each of which keeps what its figure means:

1. The trim starts from the tuning row, lowered by the loop top's known offset (1.25 % at tt,
   0.23 % at ss, 0.18 % at ff), instead of from an ILFD probe, which put it 0.27 % off at tt. The runs are 4 ns
   with extrapolation windows of seven VCO cycles. At tt this took four runs instead of five. The
   band bank sets the count rather than vctrl, because its nodes settle by about 0.1 V a run. Runs of
   4 ns needed as many runs as runs of 5 ns at tt and ff.
2. At ff every deck that holds the VCO runs at 1.2 ps. At 1.5 ps both trim runs and the hold run
   stalled and ran again at 0.75 ps (`loop-ff-timestep.md`).
3. The settling run lasts 120 ns at tt and ff and 135 ns at ss, and fails when its lock window
   reaches back to the crossing of the static offset. Runs of 115 ns at tt and ff gave the same
   static offset, start error and charge share as the runs of 150 ns, and the lock figure is the
   offset at every corner. At ss the crossing came at cycle 28, and the 150 ns run cut to 130 ns
   gave the same offset and lock figure (9.23 ps) with a tail of 4.9 ps.
4. The pump holds for 2 ns before release and the drift is read over its last 1.5 ns. The VCO period
   at tt was steady to 0.001 ps from the second cycle, and the drift read over 1.5 and 2.5 ns agreed
   within 0.001 ps a cycle at tt and ff.
5. The ILFD probes size their pool with `sim.workers`, so a bench pinned to one core runs one probe
   at a time.

| Run (two cores, beside three other benches) | vco | ilfd | trim | settling | transistors | cpu_s |
| --- | --- | --- | --- | --- | --- | --- |
| tt before, quiet machine | 26 | 29 | 98 | 94 | 154 | 402 |
| tt with the cuts but trim runs of 5 ns, loaded machine | 32 | 31 | 70 | 77 | 176 | 387 |
| tt before and after, side by side on one core each | 29 / 29 | 30 / 30 | 115 / 84 | 127 / 97 | 145 / 152 | 446 / 393 |
| ff before, quiet machine | 42 | 54 | 108 | 107 | 259 | 571 |
| ff with the cuts but trim runs of 5 ns, loaded machine | 35 | 44 | 69 | 78 | 267 | 493 |
| tt, final, settling run of 120 ns, loaded machine | 40 | 44 | 83 | 102 | 188 | 458 |
| ss, trim from the probe, settling run of 150 ns, loaded machine | 35 | 52 | 75 | 152 | 180 | 495 |
| ss, final, settling run of 135 ns, loaded machine | 32 | 52 | 73 | 115 | 179 | 451 |
| ff, final, settling run of 120 ns, loaded machine | 42 | 52 | 62 | 89 | 276 | 521 |
| tt with wire_div 2, final, loaded machine | 36 | 40 | 55 | 90 | 174 | 395 |
| ff before and after, side by side on one core each | 35 / 28 | 44 / 36 | 93 / 63 | 139 / 75 | 407 / 327 | 719 / 529 |

The CPU of one deck moved by up to 1.6 times with the load of the machine (the ff transistor run
took 6.3 s a nanosecond alone and 10 s with eight cores busy), so the time points are the better
measure of a cut: at tt the trim wrote 8,036 points against 12,545, the settling run 58,061 against
75,729, and the hold and transistor runs 16,356 against 17,362.

## Run

`python3 benches/loop/run.py --corner tt` before and after the changes, and `--corner ss` after them,
on the cells before the last ILFD revision, and the final runs at tt, ss, ff and tt with
`--wire-div 2` on the last cells (outside CI).

The cut toward 650 s: `python3 benches/loop/run.py --corner tt` and `--corner ff` on the revision
before it and after it, each pinned to two cores, then both revisions side by side pinned to one
core each, the trim chain alone at tt and ff with 4 and 5 ns runs, and `--corner ss`, `--corner tt --wire-div 2`
and the final `--corner tt` and `--corner ff` after it (outside CI).

## In CI

The clean-clone CI run at 150ad31 gave 470, 476, 584 and 465 s at tt, ss, ff and tt with wire_div 2,
inside the 650 s share at every corner. That run took 984 s of wall time on eight cores, far less
loaded than the runs above, so the load factor of about 2.5 read from the previous CI did not repeat.

A second clean-clone CI run at 120117d, with the same figures, took 579, 583, 665 and 537 s, so the
share is missed at ff when the machine is busier. The margin is not enough to hold it under every load.
