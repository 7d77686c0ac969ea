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
5. A sample's edge is found by walking from the sample-free edge and halving the last step,
   instead of a window of ±2 codes that is widened once by 8 codes and then searched by halving. The
   walk probes the sample-free edge and then codes 1, 2, 3, 5, 8, 13 and so on away from it, outward
   while they lock and inward while they do not. An edge is still taken only between a locked and an
   unlocked code that were both tested. Replayed through both searches, the sample edges of the
   earlier code's final runs need 92, 88, 66 and 96 lock tests at tt, ss, ff and tt with wire_div 2,
   against 105, 110, 64 and 106.
6. The lock range tries the widest offset (40 %) first and stops there when it locks, which it did
   at every corner on the high side. That side took four lock tests before and takes one, and the
   low side takes one more (four instead of three).
7. The full deck at 3 ps in every run, instead of the step of its first run, was tried with a
   scratch driver on the quadrature runs of the tt samples. The first five sample runs each stalled
   at 3 ps and at 2.4 ps (at 0.13 to 5.7 ns), as the sample-free centre run does, so the driver was
   stopped and this cut dropped.

Two ideas were analysed and not run. A search that steps the code within one run saves only the
operating point of each later code (about 0.2 s of a 6.7 s lock test). Each code still needs its
eight periods of settling after the step, because near an edge the ring pulls in or slips over a
beat period whatever state it starts from, and a ring stepped outward from a locked code can hold
lock beyond the edge that a run from start-up reads. A scan of codes one by one also tests more
codes than the walk. Verdicts of the sample-free search cannot stand in for a sample's, since the
offsets move a sample's window by up to six codes at tt.

**Comparisons.** Lock verdicts of tt sample 1 on the full deck (1.5 ps) and on the lock-test deck
(3 ps) agreed at codes 8, 9, 21 and 22, which bracket both of its edges. At ss the sample-free
edges read 16 to 56 on the full deck and 16 to 55 on the lock-test deck, one code apart where the
code law is flat. On the lock-test deck the
same sample read the same verdicts at 1.5 ps and at 3 ps at codes 11, 12, 16 and 17, with period
errors within 0.2 % of each other. A coarser step of 4 ps read the same verdicts and took longer,
because the first run stalled at 5 ps. The full deck stalled at 2 ps, and a settle of 2 ns instead of
3 ns before the quadrature window moved the quadrature error of sample 1 by 0.1° to 0.2°, so both
were kept.

Attempts 5 and 6 change only which codes and offsets are tested, so they were compared with a run of
the code before them on the same cells at tt. Every printed figure came out the same, every sample
edge and centre included, and the 86 codes that both runs tested read the same five lock edges to
the last printed digit. The lock-range runs at the centre code read the same edges as well, and the
new run added one unlocked run at −40 %. A second tt run of the new code printed the same figures
again. At ss and ff the new code gave the same figures and edges as the final runs of the earlier
code, and so did tt with wire_div 2.

**Status.** Open. The lock tests fell from 122 to 107 at tt, from 123 to 111 at tt with wire_div 2
and from 137 to 113 at ss, and stayed at 81 at ff, where the walk needs two more and the lock range
two fewer. Nothing else changed:

| Corner | Code | Lock tests (samples) | Tap | Sample-free | Sample searches | Quadrature runs | cpu_s |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | before | 122 (105) | 25 s | 172 s | 774 s | 631 s | 1601 s |
| tt | walk | 109 (92) | 27 s | 172 s | 638 s | 615 s | 1452 s |
| tt | walk and lock range | 107 (92) | 27 s | 177 s | 703 s | 637 s | 1544 s |
| tt | walk and lock range, again | 107 (92) | 27 s | 149 s | 577 s | 641 s | 1395 s |
| ss | before | 137 (110) | 22 s | 193 s | 705 s | 281 s | 1201 s |
| ss | walk | 115 (88) | 22 s | 179 s | 578 s | 343 s | 1122 s |
| ss | walk and lock range | 113 (88) | 23 s | 184 s | 569 s | 354 s | 1130 s |
| ff | before | 81 (64) | 30 s | 247 s | 527 s | 583 s | 1387 s |
| ff | walk and lock range | 81 (66) | 22 s | 187 s | 495 s | 659 s | 1363 s |
| tt, wire_div 2 | before | 123 (106) | 22 s | 141 s | 730 s | 643 s | 1536 s |
| tt, wire_div 2 | walk and lock range | 111 (96) | 15 s | 83 s | 602 s | 701 s | 1402 s |

The CPU of one run grows with the load of the machine, which was shared with other benches
for most of these runs. The load average was 2 to 7 during the tt run of the earlier code and 7 to 9
during the walk run at tt, then 11 to 17 during the others until it fell to 3 at the end of the
last ss run. The second tt run with both attempts ran at a load of 0.1 to 3.6. The count of lock
tests is therefore the firmer measure. One lock test at tt, run alone with `rusage`, took 6.7 s for
1395 time points in 4.1 ns, so it is bound by its 3 ps maximum step, and the full deck stalls above
1.5 ps at tt (attempt 7). What remains is the full deck's quadrature run and about eight lock tests
a sample, which must each settle for eight periods to read right.

**Run.** `python3 benches/divbuf/run.py --corner tt --jobs 3` (schematic) on the cells landed at
22:22 UTC (ilfd.sp md5 f72cf555), with the earlier code (SIGNOFF_DIR set to
build/divbuf_cpu/baseline, as that code had no `--build`), with attempt 5 (`--build
build/divbuf_cpu/walk`) and with attempts 5 and 6 (`--build build/divbuf_cpu/final`, and again with
`--build build/divbuf_cpu/final_quiet`), then `--corner ss` with attempt 5, and `--corner ff`,
`--corner tt --wire-div 2` and `--corner ss` with both (logs build/divbuf_cpu/logs). The rows before
at ss, ff and wire_div 2 are build/divbuf/ss_final2.out, ff_final2.out and tt_wire2_final2.out.
cpu_s and the CPU of each part are as printed. Attempt 7 ran a scratch driver of
`benches/divbuf/run.py`'s Bench class at tt, and the lock-test counts of attempt 5 replay the edges
of build/divbuf/*_final2.out through both searches. Attempts 1 to 4 ran `python3
benches/divbuf/run.py` at tt, ss, ff and tt with wire_div 2 on the same cells (logs
build/divbuf/*_final2.out), and their comparisons ran a scratch driver at tt on the cells before
that landing.
