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
| Charge pump | the chargepump bench's DC decks (`dc_tables`), up and down current over the control range with the pump's own amplifier held as in lock | `pump_up`, `pump_dn` for codes 0, 15 and every code the pump table gives a kept band, the rest interpolated in code; `vmid` from the same operating point |
| Charge pump | the same decks with a seeded `delvtrand` of sigma_vt on every pump and bias transistor, one run for each of the corner's mismatch samples, at the code of the 6.4 GHz band | the highest and lowest Icp at the 6.4 GHz landing over the sample-free pump, up and down sides together |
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
resistors move the pump current (vdd across an R-type resistor), the VCO's fixed current (Rfix) and the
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
| `loop_gain_min`, `loop_gain_max` | Icp·R·Kvco/N of every case above, over the design point of the filter: Icp 24 µA (code 3), R 8.9 kΩ, Kvco 3.12 GHz/V and N 16 at tt |

Every case is printed on its own lines (`case_<name>_bw_mhz`, `_peaking_db`, `_gain`, `_kvco_ghz_per_v`,
`_icp_ua`, `_landing_v` and `_band_tuned`, which is 0 where the band's shape came from a neighbour),
named by passives, rate, band and end, so that a reader can see which one sets a figure.

## Cold start and temperature ramp

The bench writes one params file for each setting of the passives and each start of the filter (both
nodes at 0 V, and at vdd less 0.1 mV, because the model's filter asserts on a value a rounding above
vdd), and three more with every band's frequency raised by a quarter, a half and three quarters of a
band step. The resistor cases of the cold start are these crossed settings, so C moves with R there; a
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

The figures below are from `python3 benches/model/run.py --corner tt` and `--corner ff` at 6235f9a and
`--corner ss` at cb79c02, whose only change is the first guess of the ILFD high edge (8 lock tests at ss
instead of 12, the same edges and figures), each run alone on three cores of a shared machine. Every
figure is the model's (linear model for the loop figures, real-number model for cold start and the
ramp), fitted to schematic runs at the corner.

| Figure | tt | ss | ff | Limit |
| --- | --- | --- | --- | --- |
| `bw_min_mhz` | 8.60 | 6.60 | 9.54 | ≥ 5 |
| `bw_max_mhz` | 11.08 | 10.89 | 12.37 | ≤ 15 |
| `peaking_db` | 0.79 | 0.72 | 1.02 | ≤ 1.5 |
| `bw_min_crossed_mhz` | 5.44 | 3.81 | 17.57 | ≥ 5 |
| `bw_max_crossed_mhz` | 14.95 | 5.88 | 18.98 | ≤ 15 |
| `peaking_crossed_db` | 1.52 | 2.02 | 1.04 | ≤ 1.5 |
| `bw_min_pump_mhz` | 5.07 | 3.53 | 8.87 | ≥ 5 |
| `bw_max_pump_mhz` | 16.23 | 12.11 | 20.16 | ≤ 15 |
| `peaking_pump_db` | 1.60 | 2.15 | 1.25 | ≤ 1.5 |
| `loop_gain_min` | 0.55 | 0.36 | 0.96 | ≥ 0.60 |
| `loop_gain_max` | 1.63 | 1.21 | 2.10 | ≤ 1.45 |
| `cold_start_us`, worst case | 4.24 | 4.56 | left out, 1 of 21 cases fails | ≤ 6 |
| Worst cold start among the cases that lock (µs) | 4.24 | 4.56 | 3.66 | |
| Bands kept for 2.4 / 2.8 / 3.2 GHz | 9 / 7 / 5 | 4 / 2 / 0 | 15 / 14 / 12 | |
| Pump samples, lowest and highest Icp over nominal | 0.927 / 1.093 | 0.910 / 1.104 | 0.935 / 1.076 | |
| `vco_tc` (ppm/K) | −251 | −342 | −310 | |
| PFD reset overlap, slip width (ps) | 39.8, 121 | 57.5, 183 | 28.6, 86.3 | |
| ILFD lock edges at 6.4 GHz (code), lock range low / high (%) | 5–19, 21.1 / 49.3 | 5–46, 13.1 / 70.4 | 5–13, 28.2 / 30.7 | |
| Temperature ramp, vctrl excursion (mV), held at every rate both ways | 76 to 83, yes | 124 to 136, yes | 76 to 85, yes | |
| `cpu_s` (characterisation) | 397 (347) | 258 (211) | 433 (384) | 200 |

With the corner's own passives every rate meets the bandwidth and peaking rows, and cold start meets
6 µs at tt and ss. The crossed-passive, pump-extreme and loop-gain rows fail at every corner, because
Kvco/f does not follow R while Icp·R does (`doc/failures/model-bench-crossed-loop-gain.md`). At ff one
cold-start case fails: with every band raised by three quarters of a step, 4.8 GHz falls below band 15,
the slowest band, within the control range, and the model asserts when vctrl locks at 0.1496 V
(`doc/failures/model-bench-ff-bank-bottom.md`). The bench prints every other case and leaves
`cold_start_us` out.
The presets lock in every case at ss. At tt the preset misses its window in 7 of 27 cases (mostly at
2.4 GHz) and at ff in 6 of 21 (all at 2.4 GHz, where the controller finds a window of codes 4 to 6), and
in each case that locks the bisection finds a locked code within the 6 µs.

The starts from 0 V and from vdd give the same times, because the model's preset sets both filter nodes
to vmid at once. The preset's own settling is not in the model.

## Planted fault

`tests/faults/pump_bit1_wiring.patch` wires the switch of pump DAC bit 1 to the bit-3 current group, a
slip of one node name, so bit 1 switches 24 µA instead of 6 µA. At tt the table gives code 3 to all
three kept bands (5, 7 and 9), and code 3 has bit 1 set, so Icp rises from about 24 µA to about 42 µA.
The patched copy read `bw_max_mhz` 20.31 against 11.08 clean (`bw_min_mhz` 15.24 against 8.60), so the
row `bw_high` fails while the clean bench meets it. Run: `python3 benches/model/run.py --corner tt` at
6235f9a, on a copy with the patch applied.

## CPU

The bench's `cpu_s` is the CPU of all its child processes, ngspice, iverilog and vvp, and
`cpu_characterise_s` the part before the model runs. Both exceed the model bench's share of 200 s a
corner. A run at tt at 55301c4 with every ngspice run timed alone on one core of the shared machine took
308 s to characterise: 182 s for the VCO (9 bands at vmid, 3 tuned bands, the two temperatures and,
under each crossed setting, bands 0 and 15 and 3 tuned bands, 22 decks of 3 to 20 s), 45 s for the ILFD
(10 free-running runs, four of them under the crossed passives, and 4 lock tests), 35 s for the 12 pump
mismatch samples (four ngspice runs each), 37 s for the pump's sample-free and crossed tables and 10 s
for the PFD. The model runs added 45 s (27 cold starts of about 1.3 s and six ramps), 353 s in all. ff
costs most, because its VCO decks need a 3 ps step. The same decks ran up to 1.6 times longer when the
machine was busier, so these figures move by that much from run to run.

The cuts already taken are the measured bands (8 or 9 of 16), three levels for the crossed passives with
their bands predicted from bands 0 and 15, short lock tests and a 10 µs ramp. What remains to take is
the pump mismatch samples in one ngspice run (about 25 s) and a shorter start of the VCO point decks,
whose ring and bank start-up is half their time.
