# Model agreement

The real-number model (`rouqa_loop_model`) has to follow the transistor loop on the response to a
phase step, within 20 % (the specification's model agreement row). We check it in the loop bench at
every corner, and once outside CI against the whole loop on transistors.

## The figure

Both runs start from the same state: vctrl and the C1 node at the same voltage, the same band, pump
code and ILFD code, and fb lagging ref by the same first error. Each run gives the phase error
e(k) = t(fb) − t(ref) at its k-th reference edge, paired with the nearest fb edge. With e(k) from the
transistor run and m(k) from the model,

    model_error_pct = 100 · max over k of |m(k) − e(k)| / |e(0)|

over every cycle of the transistor run. The model's start is placed on the transistor run's first
error, so the figure measures how the two trajectories part after that. A start under 5 ps fails,
because the figure would then be scaled by noise, and so do trajectories of unequal length or with a
missing or non-finite error.

In the loop bench (`benches/loop/run.py`, signoff bench `loop`) the transistor side is the settling
run, which keeps the bias, PFD, pump and filter on transistors around the oscillator fitted to the
VCO testbench. Its 48 cycles at tt (54 at ss) start about 125 ps late. The bench prints the figure as
`model_error_pct`, with `rnm_start_error_ps`, `rnm_end_error_ps` and the PFD overlap it gave the
model (`rnm_pfd_reset_ps`).

## Parameters

The loop bench writes the model's params file into its own run folder from its own characterisation
at the corner. Nothing is shared with the model bench.

| Key | Source in the loop bench |
| --- | --- |
| r, c1, c2 | the loopfilter cell as simulated, with the corner's rscale and cscale |
| vmid | operating point of the bias cell |
| vctrl_start, vc1_start | the settling run's start (the trimmed vctrl, both nodes alike) |
| pump_v, pump_dn | down current of the pump at its code against vctrl, 13 points from 50 mV to vdd − 50 mV |
| pump_up | the down row, because the pump trims its up source to the down source while it switches |
| other pump codes | the measured row scaled by the DAC's 15 µA + 3 µA a code (not used by the run) |
| vco_v, vco_f | the tuning row of the band in use, scaled to 6.4 GHz at the trimmed vctrl, as in the settling run; the other bands repeat it (not used by the run) |
| vco_tc | 0, because the run stays at the corner's temperature |
| ilfd_code, ilfd_free, ilfd_lock | free-running frequencies at the two lock edges found under VCO drive, with a lock range of ±20 %, so the model's window ends where the transistor ILFD's does |
| pfd_reset | median over the run of the shorter of each cycle's up and dn pulse |
| pfd_slip | 100 ps, the plan's threshold; slip does not enter the phase |

The pump's static offset (about 6.6 ps at tt) is not in the model, whose pump has no mismatch, so the
tail of the two trajectories differs by about that much. At a 125 ps start that takes about 5 % of the
20 %.

## Results in the loop bench

The figures below come from `python3 benches/loop/run.py --corner <corner>` on this revision, run by
hand on two cores beside other benches (model against the settling run, schematic and fitted
oscillator). The cycle of the largest difference and the differences along the way were read from
the waveforms and the model log that the same runs left in their run folders.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| model_error_pct (%) | 6.74 | 8.31 | 6.03 |
| Cycle of the largest difference, of the run's cycles | 47 of 48 | 53 of 54 | 45 of 48 |
| Settling run start error (ps) | 125.7 | 125.6 | 125.6 |
| Model start and end error (ps) | 125.5 / −10.33 | 125.5 / −10.18 | 125.3 / −10.53 |
| Static offset of the settling run (ps) | 6.64 | 8.97 | 5.61 |
| PFD overlap given to the model (ps) | 39.2 | 56.9 | 26.9 |

At every corner the two trajectories part slowly and evenly, and the largest difference falls in the
last few cycles. The settling run heads for its static offset while the model, whose pump has no
mismatch, heads for zero and undershoots to about −10 ps on the slow tail of the filter zero, as the
loop's linear model does. At tt the difference is 2.0 ps after 4 cycles, 6.3 ps after 16 and 8.5 ps
at the end.

## Tests

`tests/test_loopmodel.py` holds the tests of `loopmodel.trajectory_error_pct`: a known answer, a model
with twice or half the pump current or Kvco (31 % and 35 % at tt, failing the 20 % row), a model
of the wrong sign or a dead model loop, and unequal, missing or garbled trajectories, which must
fail. `tests/test_loop_model.py` runs `rouqa_loop_model` through the loop bench's own params file
and testbench: with a flat pump and a straight tuning row it follows the sampled linear loop within
1 %, twice the pump current or twice the Kvco in its parameters fails the 20 % row, and a start
outside half a reference period is refused.

## All-transistor step

The section below is written by `make loop-model-compare` (benches/loop/compare.py) from its last run.

Every block of the loop top runs on transistors (schematic). The bench characterises the loop as the loop bench does, holds the pump, clears the PFD and rests the divider for 2 ns, and releases them with fb lagging its first ref edge by the start error. The model starts from the same vctrl, C1 voltage and error, with parameters from the same characterisation.

Corner tt, band 5, ILFD code 15, pump code 3, start error 119.93 ps, 80 reference cycles. The largest difference is 6.5 % of the start error. The transistor step took 1841 CPU seconds and the model 0.2 s.

| Cycle | Transistors (ps) | Model (ps) | Difference (ps) |
| --- | --- | --- | --- |
| 0 | 119.93 | 119.80 | -0.13 |
| 4 | 94.21 | 90.74 | -3.47 |
| 8 | 61.43 | 55.43 | -6.00 |
| 12 | 36.21 | 29.20 | -7.01 |
| 16 | 19.98 | 12.26 | -7.71 |
| 20 | 9.71 | 2.00 | -7.70 |
| 24 | 3.55 | -3.96 | -7.51 |
| 28 | -0.08 | -7.28 | -7.20 |
| 32 | -1.97 | -9.01 | -7.04 |
| 36 | -2.75 | -9.80 | -7.05 |
| 40 | -3.05 | -10.06 | -7.01 |
| 44 | -2.92 | -10.01 | -7.10 |
| 48 | -2.59 | -9.79 | -7.20 |
| 52 | -2.27 | -9.47 | -7.20 |
| 56 | -2.05 | -9.11 | -7.06 |
| 60 | -1.83 | -8.73 | -6.90 |
| 64 | -1.59 | -8.35 | -6.76 |
| 68 | -1.27 | -7.97 | -6.70 |
| 72 | -0.86 | -7.60 | -6.74 |
| 76 | -0.51 | -7.25 | -6.74 |
