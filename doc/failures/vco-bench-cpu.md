# VCO testbench over its CPU budget

**Symptom.** The vco bench is allowed 300 s of ngspice CPU a corner. Run from a clean build folder
on this revision it took 432.7 s at tt, 379.9 s at ss and 603.9 s at ff.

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

**Status.** Open. The timing, steps and runs are as they were. A repeat of the unchanged bench
gave every figure and tuning table identical to the first run and took 467.5 s at tt, 362.1 s at
ss and 496.5 s at ff, so `cpu_s` moves by up to 18 % between runs on the shared machine, and the
CPU figures of attempt 1 carry that spread too. Reading the tuning rows on a settled bank, as the
loop bench does with its carried-forward state, would change the figures anyway, so it is a design
choice for the VCO testbench rather than a CPU cut.

**Runs.** `python3 benches/vco/run.py --corner tt|ss|ff --build build/vco_cpu/base` (before),
`--build build/vco_cpu/cut1` (attempt 1) and `--build build/vco_cpu/final` (the repeat). Attempts
2 to 4 ran single decks built by the bench's own functions under build/vco_cpu/, at tt and ff as
stated.
