# VCO testbench over its CPU budget

**Symptom.** The vco bench was allowed 300 s of ngspice CPU a corner, and its share is now 150 s
a run. Run from a clean build folder it took 432.7 s at tt, 379.9 s at ss and 603.9 s at ff.

**Where the time goes.** At tt the two tuning decks (eight bands each) took about 193 s and 200 s,
the 1 ps tap run 24 s and the cold and hot runs 11 s each (deck file times, with both runs on a
core of their own, adding up to the 433 s of `cpu_s`). Band 5 alone, run with `rusage all`, took
24.8 s: 5.4 s for the operating point and 19.4 s for 2640 time points at its maximum step, with 4.1
Newton iterations a point and 89 % of the time in device evaluation. Every band runs at its maximum
step for nearly all of its run, so the CPU follows the simulated time of each band. None of the
three fixed runs repeats the sweep. The tap run sits at the landing vctrl between two sweep levels
with a 1 ps step, and the cold and hot runs are at −40 °C and 110 °C.

**Attempt 1: shorter windows and settling.** Each window was sized to hold three cycles of the
bottom of band 15 at its own corner (0.65 of the old window at tt, 0.4 at ff, unchanged at ss), and
the settling time after each control step went from 0.3 ns to 0.2 ns. The bench then took 349.7 s
at tt, 328.8 s at ss and 317.1 s at ff, still over the budget at every corner. The tuning
frequencies moved down, by up to 0.23 % at tt, 0.07 % at ss and 0.43 % at ff, and more at the later
control levels. The figures that moved most are in the table below.

| Figure | tt before | tt after | ff before | ff after |
| --- | --- | --- | --- | --- |
| `band_overlap_pct` | 11.7276 | 11.6219 | 18.2992 | 18.0136 |
| `kvco_ratio_min` | 0.890252 | 0.88145 | 0.794137 | 0.760579 |
| `kvco_6g4_ghz_per_v` | 3.12322 | 3.08696 | 3.62527 | 3.62366 |
| `vctrl_6g4_v` | 0.281592 | 0.28478 | 0.332812 | 0.334796 |
| `f_tap_ghz` | 6.39968 | 6.40894 | 6.39327 | 6.40053 |
| worst `kvco_bN_vNNN` | | −3.9 % (b7, 0.15 V) | | −6.1 % (b2, 0.15 V) |

The cause is the band bank's slow settling (loop-vco-bank-settling). The frequency still climbs
for tens of nanoseconds after the start, so a shorter dwell reads every later level earlier on that
climb. For scale, moving the start or the end of each window by 10 to 20 % of its length inside
the old waveforms moves a tuning frequency by at most 325 ppm at tt, 332 ppm at ss and 262 ppm at
ff. The cut was rejected, because it changes what the table measures.

**Attempt 2: a faster operating point.** At tt the default operating point takes 2.2 to 5.9 s a
band (bands 0, 3, 5, 8, 11 and 15), because dynamic and true gmin stepping both fail before source
stepping solves it. With `option gminsteps=0` band 5 at tt solved in 215 iterations (0.3 s) instead
of 3363, with every node within 0.11 mV of the default solution. At ff and at tt and −40 °C,
however, source stepping alone failed on bands 0 and 1, the first tried, and the run stopped on "timestep too small",
while the default order solves those by gmin stepping in about 1 s. `gminsteps=10` failed in the
same way. Nodesets at vdd on the ring nodes and `rshunt=1e12` left band 5 at 2884 and 2802
iterations. Nothing was kept.

**Attempt 3: the KLU solver.** Band 5 at tt took 24.7 s with KLU and 25.5 s without, band 15 took
27.9 s and 27.6 s, with the same nine frequencies to six digits. There is no gain.

**Attempt 4: a 2 ps step for the tap run.** The tap run took 13 s instead of 24 s at tt.
`f_tap_ghz` moved from 6.39968 to 6.39727 at tt and from 6.39327 to 6.39107 at ff, `power_mw` by
less than 0.01 %, and `vp_vn_skew_ps` went from +0.827 to −0.831 at tt and from 2.668 to 2.655 at
ff. The saving is 3 % of the bench and the printed skew changed sign, so the step stayed at 1 ps.

The sign of `vp_vn_skew_ps` is not a property of the VCO. The two pairings of the skew measure
(vp rising against vn falling, vp falling against vn rising) have means of −0.8267 ps and
+0.8267 ps at tt, so the larger of the two is decided in the fifth digit.

**Attempt 5: band ends and landing decks (kept).** The sign-off rows read only the two ends of each
band, so the bench now runs one deck a band with two control levels, 0.15 V and vdd − 0.15 V. The
first level is the sweep's first window exactly, and the top is read one dwell after the step. The
landing points at 4.8, 5.6 and 6.4 GHz are guessed from the band ends (each band taken as linear in
vctrl) and read in their band by a deck that holds the low level, the high level (two sweep steps
higher) and the low level again. A bank that drifts linearly moves the two low readings apart, so
their mean is the low frequency at the time of the high reading and the drift drops out of the
local Kvco. The levels move until the landing lies in the middle half of the pair. The ends and
landing decks skip gmin stepping at tt and ss, where it fails after about 3000 iterations before
source stepping solves the operating point in about 200 (0.16 s instead of 2 s a band at tt). In all
16 bands at tt and ss, vp and the ring's virtual ground agree with the default operating point
within 0.1 mV, and the band bottoms agree with the sweep within 0.007 %. The option has to follow
each `reset`, which drops the options set before it. A deck whose default operating point fails
is repeated with a 10 GΩ shunt on every node, which so far only some ff mismatch samples needed.
The full sweep, the gain ratios of every band, the plot and the drift runs moved to
`make vco-sweep`, and the tap to `make vco-mismatch`.

**Arithmetic.** Every band's time depends on the band and not on the corner, and each run
spends nearly all its time at its maximum step, so its CPU follows its simulated time. The table
gives the simulated time of each part and the CPU a simulated nanosecond that the bench printed
for it (`cpu_ends_s`, `cpu_landing_s`), beside the previous bench run right after it on the same
two cores.

| Part | Simulated time | tt (s/ns) | ss (s/ns) | ff (s/ns) |
| --- | --- | --- | --- | --- |
| Previous bench: sweep (16 bands of start + 9 dwells), tap and drift runs | 220.8 ns | 0.93 | 0.69 | 1.21 |
| Band ends, 16 bands of start + 2 dwells | 63.6 ns | 0.88 | 0.57 | 1.18 |
| Landing, 3 decks of start + 3 dwells | 14.6 / 11.6 / 21.6 ns | 0.86 | 0.70 | 1.01 |

The previous bench's figure includes its slow operating points. ff runs every band at its 3 ps cap,
so it takes about 1.6 times the time points of tt and ss for the same simulated time, and its
landing bands (12, 14 and 15) are slow ones with long dwells.

With the bank's settling accounted for, a cut cannot do better than this. The top of a band changes
by 0.1 to 0.9 % between one dwell and eight dwells after the step, so reading it where the sweep
reads it needs the sweep's start plus nine dwells in every band, 208.8 ns, which is the sweep
itself. The cut reads the top after one dwell and needs 63.6 ns, or 30 % of the sweep, and the
landing decks add 11.6 to 21.6 ns.

The CPU of a run moved by up to two times during this work with the load of the machine (the
previous bench took 194 to 255 s at tt within one hour, at load averages of 3 to 8), so the cut is
given as a ratio to the previous bench run back to back, and scaled to the last CI from there.

| Corner | Previous bench (s) | Cut bench (s) | Ratio | Previous bench in the last CI (s) | Cut scaled to CI (s) |
| --- | --- | --- | --- | --- | --- |
| tt | 204.8 | 68.8 | 0.34 | 445 | 149 |
| ss | 152.9 | 44.4 | 0.29 | 363 | 106 |
| ff | 266.9 | 97.2 | 0.36 | 592 | 216 |

The cut fits 150 s at tt and ss and needs about 220 s at ff. At ff the band ends alone scale to
about 167 s, so no cheaper landing brings ff under 150 s without shortening the windows or raising
the 3 ps step of the ends, which moves their readings (attempt 1). A share of 150 s at tt and ss and
220 s at ff, 520 s in all, follows from the table.

**Agreement with the sweep.** The bottom of every band agrees with the sweep within 0.007 %. The top
reads 0.13 to 0.78 % lower at tt, 0.09 to 0.90 % lower at ss and 0.12 to 0.83 % lower at ff, because
the bank has settled less one dwell after the step than seven dwells later. The cut therefore reads
`f_max_ghz` and `band_overlap_pct` lower than the sweep and never higher, and both rows keep wide
margins.

| Figure | tt cut | tt sweep | ss cut | ss sweep | ff cut | ff sweep |
| --- | --- | --- | --- | --- | --- | --- |
| `f_min_ghz` | 2.8407 | 2.8409 | 1.8374 | 1.8373 | 4.5629 | 4.5629 |
| `f_max_ghz` | 10.512 | 10.526 | 6.929 | 6.936 | 16.160 | 16.179 |
| `band_overlap_pct` | 11.33 | 11.73 | 6.08 | 6.42 | 17.65 | 18.30 |
| `band_6g4` | 5 | 5 | 0 | 0 | 12 | 12 |
| `vctrl_6g4_v` | 0.2860 | 0.2816 | 0.3027 | 0.3025 | 0.3341 | 0.3328 |
| `kvco_6g4_ghz_per_v` | 2.944 | 3.123 | 2.263 | 2.331 | 3.581 | 3.625 |
| `kvco_5g6_ghz_per_v` | 2.694 | 2.816 | 2.283 | 2.398 | 3.192 | 3.223 |
| `kvco_4g8_ghz_per_v` | 2.182 | 2.238 | 2.009 | 2.091 | 3.103 | 3.192 |
| `power_mw` | 3.965 | 3.952 | 2.736 | 2.729 | 5.856 | 5.811 |

The landing bands are those of the sweep at every corner. The local Kvco of the cut is 1 to 6 %
below the sweep's. The sweep reads its levels in rising order while the bank drifts up, by about
10 MHz a dwell in band 5 at tt, so its slope carries that drift as gain. The cut's low-high-low deck
measures the drift and takes it out.

**Status.** The bench meets its share at tt and ss and misses it at ff (about 220 s against 150 s,
scaled to CI). The cut bench still reads the tops of the bands before the bank has settled, as the
sweep does at a later time, so neither is the settled frequency (loop-vco-bank-settling).

**Runs.** `python3 benches/vco/run.py --corner tt|ss|ff --build build/vco_cpu/base` (before),
`--build build/vco_cpu/cut1` (attempt 1) and `--build build/vco_cpu/final` (the repeat). Attempts
2 to 4 ran single decks built by the bench's own functions under build/vco_cpu/, at tt and ff as
stated. Attempt 5: `taskset -c 6,7 python3 benches/vco/run.py --corner tt|ss|ff --build
build/cmp/...`, each followed by the bench of revision 0423d38 on the same two cores, and
`taskset -c 6,7 make vco-sweep CORNER=tt|ss|ff`.

**In CI.** The clean-clone CI run at 150ad31 gave 60, 54 and 100 s at tt, ss and ff, inside the
150 s share at every corner, because that run was far less loaded than the previous CI whose figures
the estimate above was scaled by.

A second clean-clone CI run at 120117d gave 75, 69 and 133 s, still inside the share.
