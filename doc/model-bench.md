# Model bench

The model bench (`benches/model/run.py`, signoff bench `model`) characterises the loop's blocks on
transistors at one corner, writes the real-number model's parameters from those runs, and then reads
the loop's bandwidth, peaking and loop gain from the linear model and its cold start and temperature
drift from the model in Icarus. Nothing is carried between corners or benches: every run starts from
the corner's header and cells and writes only into `build/model/<corner>/`.

## Characterisation

Each block is measured on its transistor cell with the loads of its neighbours, and every ngspice run
waits for one of the cores the process may use.

| Block | Run | What the model takes from it |
| --- | --- | --- |
| VCO | `vco_point.sp`: one band at vmid, three periods counted after the ring and bank have started | frequency at vmid of bands 0, 5, 10 and 15, then of each band next to a target, until the band the search keeps for every rate and both its neighbours are measured |
| VCO | `vco_tuning.sp`: five control levels, 0.15 V to vdd − 0.15 V, in each band the search keeps | the tuning rows and local Kvco where lock can land |
| VCO | `vco_point.sp` at −40 °C and 110 °C in the 6.4 GHz band | `vco_tc` |
| Charge pump | DC sweeps as in the chargepump bench: an idle sweep lets the pump's amplifier settle vbp, then the up and down sweeps hold vbp there, as it is held over a pulse in lock | `pump_up`, `pump_dn` for codes 0, 15 and every code the pump table gives a kept band, the rest interpolated in code; `vmid` from the operating point |
| Charge pump | the same sweeps on a copy of the pump and bias cells with a seeded `delvtrand` of sigma_vt on every transistor, one copy for each of the corner's mismatch samples, at the code of the 6.4 GHz band | the highest and lowest Icp at the 6.4 GHz landing over the sample-free pump, up and down sides together |
| ILFD | the divider testbench (`rouqabench.divider`), free running at codes 4, 6, 9, 14, 24 and 63 | `ilfd_code`, `ilfd_free` |
| ILFD | short lock tests at 6.4 GHz (13 output edges after 3 ns, period and phase drift against the injection), walked out from the code that runs at 3.2 GHz | the low and high lock edges, and from them `ilfd_lock` |
| PFD | `pfd.sp`: fb lags ref by 0 to 140 ps in ten cycles of 1 ns | `pfd_reset` (dn width with fb on ref) and `pfd_slip` (midway between the widest pulse that leaves slip clear and the narrowest that sets it) |
| Loop filter | the cell's R, C1 and C2 times the corner's rscale and cscale | `r`, `c1`, `c2` |

Bands that lie away from every target take their frequency at vmid from a log-linear interpolation
between measured bands, and the shape of their tuning row from the nearest tuned band. The search
only compares such bands against a target that is more than a band step away, so the model picks the
same band as the transistors would. Outside the control range the VCO table is carried to 0 V and vdd
along the end slopes, because vctrl can sit there before the preset takes hold.

The lock range follows from the edges. The slowest locked code gives the upper fraction
(f_out / f_free − 1, taken half a code below the edge) and the fastest gives the lower one. Where the
window still locks at code 63, the lower fraction is only a bound, taken at code 63. The lock
tests are short, so a beat slower than about 0.1 % near an edge reads as locked, and the model's window
is at most half a code wider than the transistors' (DR-35).

### The passives at the other extreme

R and C spread over ±20 % independently of the transistors, so every run is repeated with R and C at
the other extreme of their spread: 0.8 at ss, 1.2 at ff and both at tt, which sits between. The
resistors move the pump current (vdd across an R-type resistor), the VCO's ring current (its footer resistor) and the
ILFD bias, and the capacitors move the VCO bank. Under each of these settings the bench measures bands
0 and 15 at vmid, interpolates their ratio to the corner's bank over the codes, predicts the bands the
search would keep, and tunes each of them at three levels (0.15 V, vmid, vdd − 0.15 V). A band kept
only after that refinement is tuned in a second round. The pump is measured at codes 0 and 15 and at
those the table gives the tuned bands, and the ILFD runs free at codes 9 and 24, whose ratios scale the
corner's curve.

## Loop figures

For every rate the bench repeats the controller's band search on the measured frequencies at vmid:
the binary search's result r and r + 1, whichever is nearer the target. Lock can land in that band
anywhere the search would keep it, so the landing span runs from the midpoint of its frequency at vmid
with the slower neighbour's to the midpoint with the faster one's, widened by the drift over −40 to
110 °C at fixed vctrl (|vco_tc| × 150 K) and clipped to 0.15 V to vdd − 0.15 V. Over that span the bench
takes the lowest and highest local Kvco of the band's tuning row and the lowest and highest of the up
and down currents at the pump code that `icp_code` in `rtl/rouqa_tables.sv` gives the band, because near
lock one side alone sets the gain. The low end of the gain (lowest Icp with lowest Kvco) and the high
end each give one case, and `rouqabench.loopmodel.response` gives its −3 dB bandwidth and peaking of
the jitter transfer, PFD sampling delay included (DR-1, DR-12).

| Figure | Cases |
| --- | --- |
| `bw_min_mhz`, `bw_max_mhz`, `peaking_db` | the corner's own passives, every rate, low and high end |
| `bw_min_crossed_mhz`, `bw_max_crossed_mhz`, `peaking_crossed_db` | R and C at the other extreme against the corner's transistors, each with its own band search, Kvco and pump current (DR-28) |
| `bw_min_pump_mhz`, `bw_max_pump_mhz`, `peaking_pump_db` | the low end times the lowest sample's Icp ratio and the high end times the highest, with R and C at both extremes of their spread (DR-29, DR-38) |
| `loop_gain_min`, `loop_gain_max` | Icp·R·Kvco/N of every case above and of the mismatch cases below, over the design point of the filter: Icp 24 µA (code 3), R 8.9 kΩ, Kvco 3.12 GHz/V and N 16 at tt |

The mismatch cases (`mismatchlow_` and `mismatchhigh_`) put the pump's extreme sample and the VCO's
extreme local Kvco together on every set of passives, low with low and high with high (DR-38, DR-40).
The bench does not run the VCO under mismatch, since 12 landed samples cost more than its whole share.
The Kvco ratios come from the recorded `make vco-mismatch` run in `benches/model/vco_mismatch.txt`
(printed as `kvco_sample_low` and `kvco_sample_high`), so that file must be rewritten whenever the VCO
cell changes.

Every case is printed on its own lines (`case_<name>_bw_mhz`, `_peaking_db`, `_gain`, `_kvco_ghz_per_v`,
`_icp_ua`, `_landing_v` and `_band_tuned`, which is 0 where the band's shape came from a neighbour),
named by passives, rate, band and end, so that a reader can see which one sets a figure.

## Cold start and temperature ramp

The bench writes one params file for each setting of the passives with both filter nodes starting at
0 V, one more for the corner's own passives starting at vdd less 0.1 mV (the model's filter asserts on
a value a rounding above vdd), and three more with every band's frequency raised by a quarter, a half
and three quarters of a band step. The start from vdd is run with the corner's passives only, because
it repeats the start from 0 V by construction. Until the controller is enabled the pump is held and
both nodes sit at the same level, so no current flows, and in the same reference cycle that enables
the VCO the preset replaces both nodes with vmid, while the divider is still held. The two starts
give the same figures in every run so far. The resistor cases of the cold start are these crossed settings, so C moves with R there; a
case with R alone at ±20 % was not run. `cold_start_tb.sv` applies reset with the reference running,
enables the controller at a rate and waits for `locked` and `cal_done`. Every case prints whether it
locked, its time from the release of reset, the band kept, the divider restarts (one for each count
window of the edge search, and those of the band search and lock), the preset code and whether the ILFD
was locked there, the edges and the final code. `cold_start_us` is the worst case. A case that does not
lock within 20 µs, sets `cal_fail` or trips one of the model's assertions is counted in
`cold_start_failures`, and then `cold_start_us` is left out, so that the cold-start row fails while the
bench's other figures stand. A model run that cannot give its figures (a compile error, a crash, a
missing figure) fails the bench.

`temperature_tb.sv` locks at one end of −40 to 110 °C and moves the model's `temp_c` to the other end
over 10 µs, at every rate and in both directions. It prints the vctrl excursion, whether lock was lost,
how many recalibrations followed, and whether the loop is locked at the end (`ramp_<rate>_<up|down>_held`).

## Results

The figures below are from `python3 benches/model/run.py --corner tt`, `--corner ss` and `--corner ff`
at 7c998bb, each run alone on cores 2 to 4 of a shared machine. Every figure is the model's (linear model
for the loop figures, real-number model for cold start and the ramp), fitted to schematic runs at the
corner.

| Figure | tt | ss | ff | Limit |
| --- | --- | --- | --- | --- |
| `bw_min_mhz` | 8.62 | 6.60 | 9.54 | ≥ 5 |
| `bw_max_mhz` | 11.05 | 10.89 | 12.35 | ≤ 15 |
| `peaking_db` | 0.79 | 0.72 | 1.02 | ≤ 1.5 |
| `bw_min_crossed_mhz` | 5.43 | 3.81 | 17.58 | ≥ 5 |
| `bw_max_crossed_mhz` | 14.95 | 5.88 | 18.98 | ≤ 15 |
| `peaking_crossed_db` | 1.52 | 2.02 | 1.04 | ≤ 1.5 |
| `bw_min_pump_mhz` | 5.07 | 3.53 | 8.87 | ≥ 5 |
| `bw_max_pump_mhz` | 16.24 | 12.11 | 20.16 | ≤ 15 |
| `peaking_pump_db` | 1.61 | 2.15 | 1.25 | ≤ 1.5 |
| `loop_gain_min` | 0.55 | 0.36 | 0.96 | ≥ 0.60 |
| `loop_gain_max` | 1.63 | 1.21 | 2.10 | ≤ 1.45 |
| `cold_start_us`, worst case | 4.16 | 4.56 | left out, 1 of 18 cases fails | ≤ 6 |
| Worst cold start among the cases that lock (µs) | 4.16 | 4.56 | 3.66 | |
| Bands kept for 2.4 / 2.8 / 3.2 GHz | 9 / 7 / 5 | 4 / 2 / 0 | 15 / 14 / 12 | |
| Pump samples, lowest and highest Icp over nominal | 0.927 / 1.093 | 0.910 / 1.104 | 0.935 / 1.076 | |
| `vco_tc` (ppm/K) | −250 | −341 | −309 | |
| PFD reset overlap, slip width (ps) | 39.8, 121 | 57.5, 183 | 28.6, 86.3 | |
| ILFD lock edges at 6.4 GHz (code), lock range low / high (%) | 5–19, 21.1 / 49.3 | 5–46, 13.1 / 70.4 | 5–13, 28.2 / 30.7 | |
| Temperature ramp, vctrl excursion (mV), held at every rate both ways | 75 to 82, yes | 124 to 136, yes | 76 to 84, yes | |
| `cpu_s` (characterisation) | 172 (127) | 130 (96) | 170 (139) | 200 |

With the corner's own passives every rate meets the bandwidth and peaking rows, and cold start meets
6 µs at tt and ss. The crossed-passive, pump-extreme and loop-gain rows fail at every corner, because
Kvco/f does not follow R while Icp·R does (`doc/failures/model-bench-crossed-loop-gain.md`). At ff one
cold-start case fails: with every band raised by three quarters of a step, 4.8 GHz falls below band 15,
the slowest band, within the control range, and the model asserts when vctrl locks at 0.1496 V
(`doc/failures/model-bench-ff-bank-bottom.md`). The bench prints every other case and leaves
`cold_start_us` out.
The presets lock in every case at ss. At tt the preset misses its window in 5 of 21 cases (mostly at
2.4 GHz) and at ff in 5 of the 17 that lock (all at 2.4 GHz, where the controller finds a window of
codes 4 to 6), and in each case that locks the bisection finds a locked code within the 6 µs.

The starts from 0 V and from vdd give the same times, because the model's preset sets both filter nodes
to vmid at once. The preset's own settling is not in the model.

## Planted fault

`tests/faults/pump_bit1_wiring.patch` wires the switch of pump DAC bit 1 to the bit-3 current group, a
slip of one node name, so bit 1 switches 24 µA instead of 6 µA. At tt the table gives code 3 to all
three kept bands (5, 7 and 9), and code 3 has bit 1 set, so Icp rises from about 24 µA to about 42 µA.
The patched copy read `bw_max_mhz` 20.27 against 11.05 clean (`bw_min_mhz` 15.27 against 8.62), so the
row `bw_high` fails while the clean bench meets it. Run: `python3 benches/model/run.py --corner tt` at
7c998bb, on a copy with the patch applied (at 6235f9a it read 20.31 against 11.08).

## CPU

The bench's `cpu_s` is the CPU of all its child processes, ngspice, iverilog and vvp, and
`cpu_characterise_s` the part before the model runs. The share of the model bench is 200 s a corner.

| Corner | `cpu_s` at 47ad774 | `cpu_s` at 7c998bb | Characterisation, before and after |
| --- | --- | --- | --- |
| tt | 372 | 172 | 318, 127 |
| ss | 277 | 130 | 236, 96 |
| ff | 398 | 170 | 349, 139 |

In the clean-clone CI run at 3a61a36, with every bench side by side on eight cores and the
resistor-footer VCO, the bench took 145, 140 and 201 s at tt, ss and ff, and its planted fault 128, 112
and 149 s.

The split below comes from the tt runs of the table, with the CPU of each ngspice run read from its
process. Before the change every VCO and PFD deck ran twice: with `.meas` lines in the deck, `ngspice -b`
runs the `.tran` once for the control block's `run` command and again on its own, and the second run,
which starts from a worse point, cost about three times the first
(`doc/failures/model-bench-double-run.md`). The control blocks now hold only options.

| Runs at tt | Decks | Simulated (ns) | CPU before (s) | CPU after (s) |
| --- | --- | --- | --- | --- |
| VCO, bands at vmid | 9 | 20.3 | 48.3 | 13.3 |
| VCO, tuning rows | 3 | 22.1 | 46.8 | 17.1 |
| VCO, −40 and 110 °C | 2 | 3.6 | 9.0 | 2.9 |
| VCO, crossed passives (bands 0 and 15, tuning rows) | 10 | 40.9 | 71.0 | 33.0 |
| PFD | 1 | 10.2 | 8.6 | 2.2 |
| ILFD, free-running, own and crossed passives | 11 | 38.5 | 30.3 | 22.3 |
| ILFD, lock tests | 4 | 30.1 | 22.6 | 20.5 |
| Pump, tables, own and crossed passives | 28 | DC | 42.3 | 10.9 |
| Pump, 12 mismatch samples | 48, then 36 | DC | 38.5 | 4.9 |
| Model: 27, then 21 cold starts of about 1.4 s, and six ramps of about 3.7 s | | | 55 | 45 |

Before the change the VCO decks cost 1.7 to 2.5 s for each nanosecond of their own length, and after
it 0.65 to 0.8 s (0.5 to 1.5 s for single decks, the dearer ones being the fast bands at a fine step).
The ILFD runs take 0.6 to 0.7 s a nanosecond at a 2.5 ps step. The pump's DC decks cost their
operating points, which take gmin stepping from a cold start (0.4 to 1 s each), while ngspice itself
starts in about 10 ms.

The other changes are these. The pump's sample copies and its crossed-passive runs start every sweep
from the sample-free pump's solution at the first sweep point, so each converges in a few iterations
(0.1 s instead of 0.5 to 1 s) and the samples need no operating point run of their own. In a check on
one sample the up current agreed with a start from scratch to 5·10⁻⁸ of its value, and the sample
ratios agree with the earlier runs to the printed digits at every corner. The hold-current sweeps, which the model does not read, are
no longer run. The first guesses of the ILFD lock range are set for each process, so each edge takes
two lock tests (4 in all instead of 8 at ss and 6 at ff), and the edges are those the walk found
before. The cold start from vdd runs only with the corner's own passives (6 fewer cases at tt, 3 at ss
and ff), for the reason given under Cold start and temperature ramp. The VCO and calpath are now wired by port name and
placed ahead of the testbench lines, which changes the solver's order of equations. This moved the VCO
table by up to 3·10⁻⁵ at ss and 5·10⁻⁴ at ff, local Kvco and the loop figures by up to 0.3 % and
`vco_tc` by 0.3 %, and three tt cold starts by one count window (`cold_start_us` 4.24 to 4.16 µs).
The crossed passives' pump currents, which now converge from another start, moved within the solver's
tolerance (up to 0.05 %, the last printed digit of a few cases at tt). Every other figure agrees with
the runs at 47ad774 to the printed digits.

Three proposed cuts were measured and not taken. A deck that steps the band code pays the ring's
start-up once, but a bank switch that turns bits off leaves their switch nodes floating, and the ring
does not settle within a few nanoseconds (from band 15 to band 0 it ran at 9.02 GHz after 2.5 ns
against 9.63 GHz from a fresh start, and from band 10 to band 5 it was still 0.6 % fast), while a
switch that turns bits on settles in about 0.4 ns. Most band sequences turn a bit off, so the bands
keep their own decks. A free-running ILFD run that steps the DAC code read 0.1 to 0.25 % below the
single-code runs after 0.5 ns of settling, because the tail current settles with a time constant of
about 0.3 ns, and the code-63 step needed the 1 ps retry, so it saved nothing at tt. Running the two
temperatures in one ngspice session saves only ngspice's start, about 10 ms.

The same runs on a busier machine can take up to 1.6 times longer, and runs of the same decks at tt
differed by a third (ILFD free-running, 21.7 and 14.0 s), so the figures above move by that much from
run to run.
