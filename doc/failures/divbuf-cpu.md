# Divider-and-buffer bench over its CPU budget

**Symptom.** The bench is allowed 600 s of ngspice CPU a corner. On the resistor-leg ILFD and the
four-stage buffer it took 1737 s at tt and 1872 s at tt with wire_div 2, and the ff run was stopped
after 7 of 12 samples. Those runs also judged lock from too short a test (divbuf-lock-window), so
their edges were narrower than the true ones.

**Cause.** Every run held 265 transistors, and the buffers' output stages make trap stall above
1.5 ps at tt and above 1 ps at ff (divbuf-timestep). A lock test on that deck took 13 to 17 s at tt,
and a sample needs 6 to 11 of them. A lock test that settles long enough to judge the edges
correctly (eight output periods) costs three times as much again.

**Attempts.**
1. The recorded tap was replayed as ten harmonics in sine sources instead of a PWL, which took a
   lock test from 4509 time points to 1333 (27 s to 9 s at tt, first-cut cells).
2. Two output periods of settling and five edges a lock test, instead of 1 ns and nine: the first
   full tt run on the first-cut cells took 1175 s. Four edges, fewer lock-range halvings and a
   first retry at 0.8 of the step brought it to 1035 s, most of it in widened searches.
3. Three edges a lock test, the operating point by source stepping with a 1e10 shunt (0.2 to 0.4 s
   instead of 0.7 to 1.2 s), a widening of 8 codes instead of 16, and each search starting at the
   step its last run needed. On the resistor-leg ILFD that gave the 1737 s at tt.
4. Lock tests now run on a smaller deck. It carries the same tap drive, bias cell, ILFD and
   calibration-path input pair, and each buffer only as the load on the divider outputs: the
   coupling capacitors, the self-bias resistors, the first stage and the second stage's gates
   (`divbuf.input_load`). Every device keeps the offset it has in the full deck. The deck holds 133
   transistors instead of 265 and runs at 3 ps, where the full deck needs 1.5 ps at tt. A lock test
   of eight periods of settling and five edges takes 6 to 9 s on it. The full deck, with all six
   buffers, runs only the sample-free centre and each sample's quadrature and duty run.

**Comparisons.** Lock verdicts of tt sample 1 on the full deck (1.5 ps) and on the lock-test deck
(3 ps) agreed at codes 8, 9, 21 and 22, which bracket both of its edges. At ss the sample-free
edges read 16 to 56 on the full deck and 16 to 55 on the lock-test deck, one code apart where the
code law is flat. On the lock-test deck the
same sample read the same verdicts at 1.5 ps and at 3 ps at codes 11, 12, 16 and 17, with period
errors within 0.2 % of each other. A coarser step of 4 ps read the same verdicts and took longer,
because the first run stalled at 5 ps. The full deck stalled at 2 ps, and a settle of 2 ns instead of
3 ns before the quadrature window moved the quadrature error of sample 1 by 0.1° to 0.2°, so both
were kept.

**Status.** Open. The final runs on the landed cells took 1201 to 1536 s a corner, against 1737 s at
tt before:

| Corner | Tap | Sample-free search and centre | Sample searches | Quadrature runs | cpu_s |
| --- | --- | --- | --- | --- | --- |
| tt | 26 s | 180 s | 713 s (122 lock tests) | 437 s | 1355 s |
| ss | 22 s | 193 s | 705 s (137 lock tests) | 281 s | 1201 s |
| ff | 30 s | 247 s | 527 s (81 lock tests) | 583 s | 1387 s |
| tt, wire_div 2 | 22 s | 141 s | 730 s (123 lock tests) | 643 s | 1536 s |

A sample costs about 45 to 60 s of lock tests (4 to 14 codes) and 25 to 55 s of quadrature run.
What remains is the full deck's quadrature run (up to 9 ns at 1.5 ps, at 1 ps at ff) and the lock
tests near the edges, which must settle for eight periods to read right. A search that steps the
code within one run, as the calibration does, would replace most lock tests by one run an edge; it
has not been tried.

**Run.** `python3 benches/divbuf/run.py --corner tt`, ss, ff and `--corner tt --wire-div 2` (schematic) on
the cells landed at 22:22 UTC (ilfd.sp md5 f72cf555), logs build/divbuf/*_final2.out, cpu_s and the
CPU of each part as printed. The comparisons ran a scratch driver of `benches/divbuf/run.py`'s Bench
class at tt on the cells before that landing.
