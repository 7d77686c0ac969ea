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

## Tests

`tests/test_loopmodel.py` holds the tests of `loopmodel.trajectory_error_pct`: a known answer, a model
with twice or half the pump current or Kvco (31 % and 35 % at tt, failing the 20 % row), a model
of the wrong sign or a dead model loop, and unequal, missing or garbled trajectories, which must
fail.

## All-transistor step

The section below is written by `make loop-model-compare` (benches/loop/compare.py) from its last run.
