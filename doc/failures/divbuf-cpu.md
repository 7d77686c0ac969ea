# Divider-and-buffer bench over its CPU budget

**Symptom.** The bench was first allowed 600 s of ngspice CPU a corner, and its share is now 700 s a
run. On the resistor-leg ILFD and the four-stage buffer it took 1737 s at tt and 1872 s at tt with
wire_div 2, and the ff run was stopped after 7 of 12 samples. Those runs also judged lock from too
short a test (divbuf-lock-window), so their edges were narrower than the true ones. In the last
clean-clone CI it took 1404 s at tt, 1158 s at ss, 1606 s at ff and 1095 to 1570 s with wire_div 2.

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
8. The quadrature deck keeps only the four output buffers whole. The tap and dummy buffers and the
   calibration path become their input loads, as in the lock tests, which takes the deck from 265 to
   205 transistors. Run side by side on the same loaded machine, sample 1 at tt took 2.27 s a
   simulated nanosecond against 2.95 s on the full deck, both at 1.5 ps. The deck still stalls at
   3 ps and 2.4 ps at tt (at 0.82 ns and 1.29 ns, "trouble with node en_ilfd"), so the tap buffer's
   output stage was not the trigger there. At ss it runs at 3 ps without a stall.
9. The quadrature deck's first run starts at 1.5 ps at tt, the step that passed after the stalls
   above, instead of trying 3 ps and 2.4 ps first. At ff it starts at 1 ps, the step that the full
   deck needed in divbuf-timestep, and the ff run of this deck had no stall there. At ss it starts
   at 3 ps. This saves the two stalled starts of the sample-free centre run, about 10 s at tt.
10. The preset window runs only where its row is read. The preset row has no wire_div setting, so
    it is read at each corner's own wire load, and the runs with wire_div 2 measure the centred
    window alone. Where a sample's centre is the preset code, one window serves both.
11. The centred window holds nine rising edges of each output instead of four, so that a beat of
    0.1 % fails it (divbuf-centre-confirmation). A run with the preset window is 10.4 ns long (3 ns,
    four edges at the preset, the code step, 3 ns and nine edges at the centre) against 8.8 ns
    before, and a run without it 6.0 ns against 4.4 ns (centre at the preset) or 8.8 ns. For a while
    the centred window ran first and the preset window after the step back, but a ring stepped from
    a locked code can hold lock beyond the edge that a start at that code reads, so the preset window
    again starts from start-up, as the calibration does.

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

**Share.** The share is set from the CPU a simulated nanosecond of each deck, measured on this
revision's runs at tt on two pinned cores, times the simulated time that the figures need:

| Deck | Transistors | Step | CPU a ns | Runs at tt | Simulated time | CPU |
| --- | --- | --- | --- | --- | --- | --- |
| VCO tap (1.4 ns) | 215 | 2.5 ps | 1.3 to 2.1 s | 5 | 7 ns | 9 to 14 s |
| Lock test, 8 periods and 5 edges (4.1 ns) | 133 | 3 ps | 0.60 to 0.75 s | 110 (94 of samples) | 465 ns | 280 to 350 s |
| Quadrature, centred and preset window (10.4 ns) | 205 | 1.5 ps | 1.80 to 2.03 s | 9 | 93 ns | 167 to 189 s |
| Quadrature, centred window alone (6.0 ns) | 205 | 1.5 ps | 1.80 to 2.03 s | 4 (3 samples and the sample-free centre) | 24 ns | 43 to 49 s |
| Quadrature of the earlier code (8.8 ns, or 4.4 ns at the preset) | 265 | 1.5 ps | 2.16 s | 12 | 92 ns | 200 s |

A run at tt therefore needs about 500 to 600 s here, and a run with wire_div 2, which has no preset
window, about 430 to 520 s. The range is the machine's load (a load average of 1 to 3 for the lower
figures and 7 for the upper ones). The unchanged bench took 550 s at tt here at a load of 1 to 3,
against 1404 s in the clean-clone CI and 1395 s on the quiet machine of the attempts above, so this
machine runs the same decks about 2.5 times faster and the seconds of the two machines cannot be
compared. Scaled by that ratio, the share of 700 s needs 275 s here. The lock tests alone need
280 s. Even if every sample's first guess were its edge (48 sample lock tests instead of 94), the
lock tests and the quadrature runs would need about 380 s here, so no cut that keeps the lock test
of eight periods and the confirmed centred window reaches the share.

**Status.** Open. Attempts 8 to 11 cut the quadrature deck's CPU a nanosecond by a quarter and remove
its stalled starts, and the longer centred window of attempt 11 takes most of that back in the runs
that read the preset row. Run side by side, each on a core of its own at a load of 1 to 3, the code of
0423d38 took 518 s at tt and the new code 504 s (quadrature runs 211 s and 200 s, sample-free part
57 s and 51 s, sample searches 242 s and 243 s). The runs with wire_div 2 lose the preset window, so
their quadrature runs need 78 ns instead of 92 ns at a quarter less CPU a nanosecond. Side by side
at tt with wire_div 2, the code of 0423d38 took 566 s and the new code 448 s, with quadrature runs of
247 s and 128 s. All runs:

| Corner | Code | Lock tests (samples) | Tap | Sample-free | Sample searches | Quadrature runs | cpu_s | Load |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | before (0423d38) | 107 (92) | 9 s | 62 s | 279 s | 200 s | 550 s | 1 to 3 |
| tt | before, one core beside the next row | 107 (92) | 9 s | 57 s | 242 s | 211 s | 518 s | 1 to 3 |
| tt | final code, one core beside the row above | 107 (92) | 9 s | 51 s | 243 s | 200 s | 504 s | 1 to 3 |
| tt | centred window first | 107 (92) | 13 s | 54 s | 296 s | 226 s | 589 s | 7 |
| tt | centred window first, again | 107 (92) | 14 s | 63 s | 235 s | 205 s | 518 s | 5 to 7 |
| tt | centred window first, a third time | 107 (92) | 13 s | 82 s | 409 s | 254 s | 758 s | 3 to 8 |
| ss | centred window first, thirteen edges | 113 (88) | 11 s | 86 s | 255 s | 129 s | 482 s | 5 to 7 |
| ss | final code | 113 (88) | 8 s | 74 s | 238 s | 142 s | 461 s | 1 to 3 |
| ff | final code | 81 (66) | 9 s | 63 s | 212 s | 240 s | 524 s | 1 to 3 |
| tt, wire_div 2 | before, one core beside the next row | 111 (96) | 8 s | 47 s | 263 s | 247 s | 566 s | 1 to 3 |
| tt, wire_div 2 | final code, one core beside the row above | 111 (96) | 8 s | 48 s | 263 s | 128 s | 448 s | 1 to 3 |

The rows marked "centred window first" ran the new code while the centred window still came before
the preset window (attempt 11), which costs the same. The second and third of them are the bench
part of `make divbuf-vco-seeded CORNER=tt`, whose cpu_s includes the seeded-VCO runs, so their cpu_s
here is the sum of the parts. The three runs ran the same 107 lock tests and the same quadrature
runs and printed the same figures, yet their sample searches took 235 s to 409 s. On this machine,
shared with three other benches, the load moves the CPU of one run by a factor of 1.7, so the
counts of runs and simulated nanoseconds are the firmer measure. At ss the quadrature deck runs at
3 ps, so its quadrature runs cost about half those at tt.

What would reach the share is a lock test that costs less or an edge guess that is right for most
samples. The lock-test deck spends 92 % of its time loading its 133 devices at about 3.4 Newton
iterations a step, so the step and the device count set its cost. The six buffers' input loads
(48 devices) only load the ring, and the bias cell (19 devices) only sets its tail current, yet
together they are half the deck. An equivalent load for the buffers, checked against the full one
on the lock edges, is the next thing to try. A guess from the lock phase of each lock test was checked on
the tt runs and does not work. At the sample-free high edge (code 21) the samples whose edge lies
one code higher read phases from 26° to 45° against the injection, and the sample whose edge lies
five codes higher read 45°, because the samples' own offsets move the phase as much as the distance
to the edge does.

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

Attempts 8 to 11 ran `taskset -c 2,3 python3 benches/divbuf/run.py --corner tt` (schematic) on the
cells of 0423d38, first with the code of that commit and then with the new code, and `--corner ss`
with the new code and thirteen edges in the centred window. The side-by-side pair ran the code of
0423d38 from a copy of that commit with `taskset -c 2 ... --corner tt --jobs 1` and the final code
with `taskset -c 3 python3 benches/divbuf/run.py --corner tt` at the same time, and the same pair
again with `--wire-div 2`. The final code also ran `--corner ss` and `--corner ff` on two cores. The second and third runs of the new
code at tt are the bench part of `taskset -c 2,3 make divbuf-vco-seeded CORNER=tt`. The CPU a
nanosecond of the two quadrature decks comes from sample 1 at tt, run side by side from a scratch
driver of the Bench class at a fixed step of 1.5 ps. The stall instants, the `rusage` split of a
lock test and the lock phases come from the logs of the tt runs.

**In CI.** The clean-clone CI run at 150ad31 gave 563, 459 and 638 s at tt, ss and ff, and 485, 367
and 550 s with wire_div 2, inside the 700 s share in every run. The load of that run was far below the
previous CI's, so the machine factor of 2.5 above did not repeat, and the share holds with only 9 %
to spare at ff.

A second clean-clone CI run at 120117d, with the same figures, took 777, 632 and 860 s at tt, ss and ff
and 679, 515 and 739 s with wire_div 2, over the share at tt, ff and ff with wire_div 2. The cut holds the
share only on a lightly loaded machine.
