# Rouqa

Rouqa is a quadrature clock generator IP for the write-clock path of a wide stacked-memory interface,
on the ASAP7 FinFET PDK at 0.7 V. From a 400 MHz reference it delivers four phases (I, IB, Q, QB) at
2.4, 2.8 or 3.2 GHz. It is an integer-N charge-pump PLL whose three-stage ring VCO runs at twice the
output rate. An injection-locked two-stage ring divides the VCO by two and gives the quadrature phases
directly, and its tail-current code is centred between its two lock edges. A controller starts the
loop, finds the VCO band and the ILFD's lock edges, watches lock and the reference and holds the
registers, and a real-number model of the loop runs around it. This revision runs all three output
rates through the transistor chain at every corner, gives the VCO a footer resistor that holds its
drift after calibration to 1.6 % and its mismatch spread to about 2 %, runs every block at the
crossings of the specification's ranges, tabulates the margins with the divider's wire loads doubled,
and takes the controller through the stock OpenROAD flow. The loop gain does not yet hold when the
passives cross the transistors, and the quadrature rows are not met under mismatch until the next
ILFD. Output gating and the noise budget come next.

## Block diagram

```
 ref ──> pfd ──up/dn──> chargepump ──> loopfilter ──vctrl──> vco (band[3:0]) ──vp/vn──> ilfd (dac[5:0])
          ^               ^ icp[3:0], hold, preset                │                        │ ip in qp qn
          │               │ ibcp, vmid                            └──> calpath (÷2) ──┐    v
          │             bias ──ibdiv──────────────────────────────────> ilfd           │  outbuf x4 ──> clk_i clk_ib clk_q clk_qb
          └── fb 400 MHz <── divider ÷6/7/8 <── div_in (mux) <── i_tap <── outbuf (tap on I)

 controller (rtl/, clocked by ref, fb counter on fb): band, dac, icp, msel, cal_sel, cal_en, hold, preset,
   divider restart, pfd clr, enables, out_en <── fb, slip, registers
```

The cells are listed with their ports in [circuits/README.md](circuits/README.md), and the loop top is
`circuits/rouqa_core.sp`. The controller and its registers are described in `doc/controller.md`. Each cell is a hand-written ngspice subcircuit with the reason for every
device size beside it.

## Results

Every figure below names the run that made it. "Schematic" means transistor-level ngspice on the
pre-layout netlist with the corner's wire load, and "fitted model" means a behavioural block fitted to
a transistor testbench at the same corner. Mismatch figures put a seeded `delvtrand` of 15 mV on every
transistor of the bench. "Model" means the real-number model or the linear loop model, each fitted
to transistor runs that its bench makes at the same corner. The command is in the last column, with
`--corner tt`, `ss` or `ff`. The rates, loop, divider-and-buffer, VCO, model, logic and flow rows are
from the clean-clone CI run at 3a61a36, and the other rows from runs of the named command on this
revision unless the row says otherwise.

| Figure | tt | ss | ff | Limit | Run and source |
| --- | --- | --- | --- | --- | --- |
| Output rates reached of 2.4, 2.8 and 3.2 GHz | 3 | 3 | 3 | 3 | `benches/rates/run.py` (schematic, VCO to fb) |
| Loop lock figure (ps) | 6.83 | 8.83 | 5.69 | ≤ 25 | `benches/loop/run.py`, both runs |
| Static offset, fb after ref (ps) | 6.83 | 8.83 | 5.69 | | settling run (transistor pump, fitted oscillator) |
| Largest error over the settling run's last 20 cycles (ps) | 1.55 | 3.56 | 3.15 | | settling run; it ends 6.4 to 8.7 ps short of the offset |
| Phase error at the start (ps) | 125.7 | 125.6 | 125.6 | ≥ 100 | settling run |
| Count error against N = 16 | 0 | 0 | 0 | 0 | transistor run (schematic) |
| Correction sign | 1 | 1 | 1 | 1 | both runs |
| Transistor run, start and end error, linear model's end error (ps) | −13.47 → +0.42 (+0.14) | −11.81 → −2.74 (−2.80) | −14.11 → +1.57 (+2.37) | | transistor run (schematic) and `rouqabench.loopmodel` |
| Drift of fb before release (ps a cycle) | 0.138 | 0.009 | −0.045 | within ±0.25 | transistor run with the pump held |
| Supply power at 3.2 GHz (mW) | 5.92 | 4.48 | 8.18 | ≤ 24 at tt | transistor run (schematic) |
| Loop lock figure, divider wire doubled (ps) | 6.84 | | | ≤ 25 | `benches/loop/run.py --wire-div 2` (margins in `doc/wire-load.md`) |
| Quadrature error, worst of 12 samples (°) | 12.48 | 9.69 | 13.60 | ≤ 4 | `benches/divbuf/run.py` (schematic, mismatch); ss fails, see below |
| Duty, lowest and highest of 12 samples (%) | 47.55 / 51.70 | 47.71 / 51.67 | 47.59 / 51.77 | 47 to 53 | `benches/divbuf/run.py` (schematic, mismatch) |
| Quadrature error at the preset code (°) | 12.67 | 9.92 | 13.60 | reported | `benches/divbuf/run.py` (schematic, mismatch), no sample unlocked there |
| Quadrature error, divider wire doubled (°) | 12.07 | 9.58 | 13.32 | ≤ 4 | `benches/divbuf/run.py --wire-div 2` (margins in `doc/wire-load.md`) |
| Samples whose window reaches code 63 | 0 | 10 | 0 | 0 | `benches/divbuf/run.py` (12 at ss with wire_div 2) |
| ILFD lock edges at 6.4 GHz, replayed VCO tap (code) | 8 to 21 | 7 to 63 | 7 to 15 | inside 0 to 63 | `benches/divbuf/run.py`, no mismatch |
| ILFD lock range at the centre code, replayed VCO tap (%) | −17.5 / +40 | −7.5 / +40 | −17.5 / +40 | beyond ±10 (plan) | `benches/divbuf/run.py`; +40 % is the end of its search |
| ILFD lock edges at 6.4 / 5.6 / 4.8 GHz, testbench tap (code) | 5–19 / 5–14 / 4–11 | 5–45 / 5–24 / 4–15 | 5–13 / 5–11 / 4–9 | inside 0 to 63 | `benches/ilfd/run.py` (schematic, previous revision) |
| ILFD lock range at the centre code, low side (%) | −22.5 | −10.5 | −34.5 | beyond −10 (plan) | `benches/ilfd/run.py` (previous revision); the high side passes +48 %, the end of its search |
| ILFD spacing error, root sum of 15 mV on each device (°) | 4.53 | 4.08 | 4.92 | 0.7 (plan) | `benches/ilfd/run.py` (schematic, previous revision) |
| Buffer edge σ, root sum of 15 mV on each device, rise / fall (ps) | 0.47 / 0.48 | 0.72 / 0.73 | 0.37 / 0.35 | 0.5 (plan) | `benches/outbuf/run.py` (schematic, previous revision) |
| Buffer duty, no mismatch (%) | 50.00 | 50.03 | 50.02 | 47 to 53 | `benches/outbuf/run.py` (schematic, previous revision) |
| Pump up/down mismatch, codes 0 to 15, 0.15 V to vdd − 0.15 V (%) | 0.40 | 1.33 | 0.42 | 5 (plan) | `benches/chargepump/run.py` (schematic) |
| Pump idle node from vctrl, same range (mV) | 1.4 | 2.0 | 1.5 | | `benches/chargepump/run.py` (schematic) |
| Icp·R at pump code 5 (V) | 0.271 | 0.258 | 0.284 | | `benches/chargepump/run.py` (schematic) |
| Pump current σ at the landing, up / down, 12 samples (%) | 4.2 / 3.7 | 4.8 / 4.3 | 4.1 / 3.7 | 5 (plan) | `benches/chargepump/run.py --mismatch` (schematic, every pump and bias device) |
| Pump current, lowest and highest of 12 samples, up and down (%) | −7.9 / +8.6 | −7.6 / +11.7 | −5.9 / +10.0 | ±15 (plan) | `benches/chargepump/run.py --mismatch` |
| Charge moved by leaving hold, worst of 12 samples (fC) | −0.016 | −0.020 | −0.026 | 0.1 (plan) | `benches/chargepump/run.py --mismatch`, at vmid and both ends of the range |
| Lowest VCO frequency (GHz) | 2.77 | 1.85 | 4.33 | ≤ 4.8 | `benches/vco/run.py` (schematic) |
| Highest VCO frequency (GHz) | 10.52 | 7.03 | 16.06 | ≥ 6.4 | `benches/vco/run.py` (schematic) |
| Least overlap of adjacent bands (%) | 14.5 | 7.4 | 23.0 | ≥ 0.1 | `benches/vco/run.py` (schematic) |
| Kvco at the 6.4 GHz landing, bank drift removed (GHz/V) | 3.38 | 2.41 | 4.33 | | `benches/vco/run.py` (schematic) |
| Largest band step over smallest fine range | 0.38 | 0.57 | 0.26 | ≤ 0.667 (own row) | `benches/vco/run.py` (schematic, from the band ends) |
| Local Kvco over its mid value, every band | 0.91 to 1.08 | 0.88 to 1.11 | 0.80 to 1.14 | 0.7 to 1.3 (plan) | `make vco-sweep` (schematic) |
| Drift from −40 to 110 °C at fixed vctrl (%) | −0.40 | −1.57 | −1.58 | ±4 (own row) | `benches/vco/run.py` (schematic) |
| Fine range less one band step and twice the drift (%) | 13.17 | 3.60 | 19.24 | ≥ 0 (own row) | `benches/vco/run.py` (schematic) |
| VCO samples holding 4.8 and 6.4 GHz, of 12 | 12 | 12 | 12 | 12 (plan) | `make vco-mismatch` (schematic, mismatch) |
| σ of the bottom of band 15 under mismatch (%) | 1.8 | 1.6 | 2.1 | | `make vco-mismatch` (schematic, mismatch) |
| Closed-loop bandwidth and peaking, nominal | 9.5 MHz, 0.74 dB | | | 5 to 15 MHz, ≤ 1.5 dB | `benches/loop/design.py` (linear model with measured Kvco) |
| Model against the settling run, largest difference over the start error (%) | 6.81 | 8.21 | 5.99 | ≤ 20 | `benches/loop/run.py` (model and schematic) |
| Model against the whole loop on transistors, same measure (%) | 6.48 | | | ≤ 20 | `make loop-model-compare` (model and schematic, 80 cycles from 119.9 ps, mirror-footer VCO) |
| Closed-loop bandwidth, lowest and highest over rates, bands and pump codes (MHz) | 9.10 / 10.76 | 6.87 / 10.93 | 10.11 / 11.63 | 5 to 15 | `benches/model/run.py` (model) |
| Peaking, largest (dB) | 0.76 | 0.70 | 0.98 | ≤ 1.5 | `benches/model/run.py` (model) |
| Bandwidth with R and C at the other extreme (MHz) | 5.92 / 14.86 | 3.19 / 5.39 | 18.51 / 19.50 | 5 to 15 (own row) | `benches/model/run.py` (model); fails, DR-28 |
| Peaking with R and C at the other extreme (dB) | 1.43 | 2.35 | 1.13 | ≤ 1.5 (own row) | `benches/model/run.py` (model); fails, DR-28 |
| Bandwidth at the pump's extreme samples, R and C at both extremes (MHz) | 5.52 / 15.96 | 2.94 / 12.31 | 9.20 / 21.07 | 5 to 15 (own row) | `benches/model/run.py` (model); fails |
| Peaking at the pump's extreme samples (dB) | 1.50 | 2.52 | 1.43 | ≤ 1.5 (own row) | `benches/model/run.py` (model); fails |
| Loop gain over the design point, every case, pump and VCO mismatch included | ×0.52 to ×1.92 | ×0.25 to ×1.51 | ×0.83 to ×2.58 | ×0.60 to ×1.45 (own row) | `benches/model/run.py` (model); fails |
| Cold start to lock, worst rate and case (µs) | 4.26 | 4.72 | 3.68 | ≤ 6 | `benches/model/run.py` (model and controller) |
| Temperature ramp −40 to 110 °C and back in lock, vctrl excursion (mV) | held, 7.8 to 8.8 | held, 36.7 to 43.2 | held, 22.3 to 23.1 | | `benches/model/run.py` (model), every rate |
| Failed checks of the logic bench | 0 | | | 0 | `benches/logic/run.py` (model and controller, 16 cases) |
| Trim out of reach flagged with outputs gated | 1 | | | 1 | `benches/logic/run.py` (model and controller) |
| Controller outputs unknown after reset, DAC 6 and 7 bits | 0 | | | 0 | `benches/logic/reset_tb.sv` in Icarus |
| Routing violations of the controller in the stock flow | 0 | | | 0 | `benches/flow/run.py` (OpenROAD-flow-scripts, asap7) |
| Derate in the slack figures (%) | 5 | | | ≥ 5 | `benches/flow/run.py` |
| Setup and hold slack, slow Liberty corner (ns) | 0.228 / 0.038 | | | ≥ 0 | `benches/flow/run.py` (routed, extracted) |
| Setup and hold slack, fast Liberty corner (ns) | 0.493 / 0.018 | | | ≥ 0 | `benches/flow/run.py` (routed, extracted) |

The vco bench reads each band's top one dwell after its step to vdd − 0.15 V, while the bank is still
settling, so its highest frequency and overlap read 0.1 to 0.9 % below the full sweep's
(`doc/vco-sweep.md`). The ILFD and the output buffers are unchanged from the previous revision, and
the VCO now has its footer resistor (`doc/failures/vco-hold-range.md`).
The lock transient plot (`doc/lock_transient.png`) is the settling run of
`benches/loop/run.py --corner tt` on this revision, with the static offset marked. Rows that are not met,
and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Running it

The project needs ngspice 45, the ASAP7 PDK under `$PDK_ROOT`, Icarus Verilog (`iverilog`, 13 here) for the
model and the logic, Yosys for `make rtl-synth`, OpenROAD-flow-scripts under `$FLOW_HOME` (with its own
OpenROAD and Yosys) for the controller's flow, and the `signoff` command. On a fresh
machine of this kind, the closed loop at the typical corner with its plot (about 25 minutes on two
cores) is run with

    make setup loop

and the tests, which run the measurement tests and then the whole sign-off, with

    make setup test

`bash .ci/run` does the second after installing what it needs. Single block testbenches run as
`make bench-vco CORNER=ss` and so on. The lock transient plot (`doc/lock_transient.png`) is made by
`make loop`. Four longer runs stay outside CI and record their results in `doc/`:

| Target | Record |
| --- | --- |
| `make vco-sweep CORNER=<corner>` | every VCO band over the control range, the tuning curves (`doc/vco_tuning.png`) and `doc/vco-sweep.md` |
| `make vco-mismatch CORNER=<corner>` | the VCO under 12 mismatch samples, each landed at 6.4 GHz (`doc/vco-mismatch.md`) |
| `make divbuf-vco-seeded CORNER=<corner>` | the divider-and-buffer samples driven by a seeded VCO (`doc/vco-drive-quadrature.md`) |
| `make loop-model-compare CORNER=tt` | the whole loop on transistors from a phase step against the real-number model (`doc/model-agreement.md`) |
| `make crossings`, `make crossing BLOCK=<block> CROSSING=<crossing>` | every block testbench at the six crossings of process, supply, temperature and passives (`doc/crossings.md`) |

Other targets: `make bench-model CORNER=<corner>`, `make bench-rates CORNER=<corner>`, `make logic` and
`make flow-bench` run those benches by hand, `make flow` runs the controller's flow alone,
`make model-tests` the model's tests, `make tables` regenerates `rtl/rouqa_tables.sv`, `make rtl-synth`
synthesises the controller with Yosys at both DAC widths, and `make ctrl-reset` runs the reset test.

Every bench runs as many ngspice simulations side by side as the process has cores, so pin a bench
with `taskset` to share a machine.

## Sign-off

`signoff` is a tool the project needs. `signoff run signoff/rouqa.toml` runs the project's testbenches
at the corners of the locked limits file and judges every row. Only a last line of SIGNOFF PASS means
signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the
expected verdict for this revision.

## Controller and model

The controller (`rtl/`, described in `doc/controller.md`) is synthesisable SystemVerilog clocked by the
reference, with its fb counter and reference watchdog on fb. It powers the loop up, picks the VCO band by
a binary search counted through the calibration ÷2, locks the loop there, finds the two lock edges of
the ILFD tail code with the VCO held, and runs the loop through the ILFD at their midpoint. A preset
that does not lock starts a bisection for a locked code, and a trim range with no locked code sets
cal_fail with the outputs held gated. Around every divider restart the pump holds and the PFD is held
cleared (`clr`, new on the pfd cell). The pump table by band and the divider preset table by rate and
band are generated by `scripts/make_tables.py` from recorded block-bench figures.

The real-number model (`model/`, `doc/model.md`) holds one SystemVerilog block a cell, solved exactly
between events, and runs around the same controller in Icarus. Two benches use it:

| Bench | What it runs | Record |
| --- | --- | --- |
| `model` (every corner) | characterises the pump, VCO, ILFD and PFD on transistors at the corner, fits the model, prints bandwidth and peaking from the linear loop model over every rate, band in use and pump code at the worst local Kvco, the same with R and C at the other extreme of their spread and at the pump's extreme mismatch samples (with the VCO's recorded Kvco spread under mismatch for the loop gain), and cold start and a −40 to 110 °C ramp in the model | `doc/model-bench.md` |
| `logic` (no corners) | 16 self-checking cases of the controller around the model or a direct fb harness, one for each rule of the design review, and the Icarus reset test at 6- and 7-bit DAC widths | `doc/model.md` |

The loop bench also runs the model from its settling run's start and prints `model_error_pct`, defined
in `doc/model-agreement.md`, where `make loop-model-compare` records the comparison with the whole loop
on transistors at tt.

## Loop bench

The whole transistor loop holds about 450 BSIM-CMG devices, and an all-transistor settling run from a
150 ps step took 4410 s of CPU at tt on the first closed loop. The signoff bench `loop` therefore uses
the specification's two-run form at every corner:

- The settling run keeps the bias, PFD, pump and filter on transistors around one phase integrator.
  The integrator follows one tuning row of the VCO testbench for the chosen band, scaled to the settled
  6.4 GHz point of the loop top. The run starts with fb about 125 ps behind ref and lasts 120 ns
  (135 ns at ss, where the error crosses the static offset later).
- The transistor run holds every block in the loop top for ten reference cycles. vctrl is first
  trimmed in place, starting from the tuning row less the loop top's known offset, until the VCO is
  within 0.006 % of 6.4 GHz. The pump then holds for 2 ns while the bench reads the drift of fb, with
  the PFD held cleared and the divider at rest, as the controller does around a restart, and is
  released with fb about 20 ps from the static offset, toward zero.
- The real-number model runs from the settling run's start with the bench's own parameters, and the
  bench prints `model_error_pct` (`doc/model-agreement.md`).

The figures are defined so that a loop which does not correct fails them, and so that the bench's own
start does not set them:

| Figure | Definition |
| --- | --- |
| `lock_error_ps` | the larger of the settling run's largest \|t(fb) − t(ref)\| over its last 20 reference cycles and the static offset; the bench fails when those cycles do not lie past the crossing of the offset, and prints the residual from the offset at the end as `settle_residual_ps` |
| `static_offset_ps` | error at which the pump's net charge a reference cycle changes sign in the settling run, interpolated at the last sign change; a run whose charge never changes sign fails |
| `count_error` | largest deviation from N = 16 of the VCO cycles between consecutive fb edges of the transistor run, and 1 or more when a reference cycle holds other than exactly one fb edge |
| `correction_sign` | 1 only when in both runs the charge of the first four cycles opposes the error and reaches 30 % of Icp times the error, and the transistor run's error, less the drift measured before release, closes at least half of what the linear model predicts from the same start (Icp, Kvco at the trimmed vctrl, and R, C1 and C2 read from the filter cell) |
| `power_mw` | mean supply power over the last ten cycles of the transistor run; a mean current under 1 µA fails the bench |

The bench also fails, and prints no lock figure, when fb drifts by more than 0.25 ps a cycle (0.01 %)
with the pump on hold before release, when the transistor run loses its count, or when its error
leaves the span from its start to the settled error by more than 5 ps. It prints the drift
(`release_drift_ps`), the transistor run's start and end errors and the linear model's end error from
the same start.

Since DR-31 the lock figure is the static offset at every corner. The settling run's last 20 cycles lie
within 1.6 to 3.6 ps of zero, but the run ends on the slow tail set by the filter zero near 0.7 MHz,
6.4 to 8.7 ps short of the offset (`doc/failures/loop-lock-figure.md`). Before DR-31 the figure was the
transistor run's start, 20 ps minus the offset by construction.

## Divider-and-buffer bench

The signoff bench `divbuf` records the transistor VCO's tap at 6.4 GHz at the corner and replays it as
ten harmonics through 50 Ω into the ILFD, whose tail current comes from the bias cell, with the output
buffers and their loads of the loop top. Every transistor of the bias cell, the ILFD, the calibration
path and the buffers carries its own seeded `delvtrand` of sigma_vt. The bench finds the sample-free
lock edges and centre code, then each sample's edges by walking 1, 2, 3, 5, 8 and more codes out from
the sample-free edges and halving the last step. Lock tests run on a small deck that keeps each buffer
only as the load it puts on the ILFD. Each sample is then centred, and its quadrature window runs on a
deck with the four output buffers whole and the tap and dummy buffers as their input loads (205
transistors). The bench reads the four spacings and duties at the buffer outputs and prints the worst
of all samples, the lock range at the centre code and `cpu_s`.

A sample fails the bench when its window reaches code 0 or 63, when the centred window is not at the
midpoint of its own edges, or when the centred window is not locked. Lock there means that the phase
of the ILFD against the tap drifts by less than 0.5 % of a period (1.8°) over the window's nine edges,
so a beat of 0.1 % fails. Every figure is printed before the bench fails. The window at the sample-free
centre code (what a preset table holds) runs only where its row is read, at wire_div 1. A sample that
is unlocked there is counted in `samples_unlocked_at_preset` and left out of `quad_err_preset_deg`.

At ss the sample-free window runs from code 7 to code 63, and 10 of 12 samples also reach code 63, so
the bench fails there. Its worst sample at every corner is sample 1, and at tt the ILFD's own offsets
give 11.4° of its 12.5° (7.1° from the forward devices and 3.5° from the latches), while its buffers
alone give 2.0°.

The replayed tap carries no VCO mismatch. `make divbuf-vco-seeded CORNER=tt` drives the same samples
with the VCO cell, each VCO carrying the sample's own offsets, and records the result in
`doc/vco-drive-quadrature.md` (run on the previous revision's mirror-footer VCO, whose tap timing under
mismatch matches the present cell's within the scatter of 12 samples, `doc/vco-mismatch.md`). At tt the worst sample reads 12.48° against 12.49° on the replay, and the
VCO moves a spacing by 1.00° RMS (0.77° at ss). `make vco-mismatch` records the VCO alone under the
same kind of samples (`doc/vco-mismatch.md`).

## Rates, crossings, wire loads and the flow

The signoff bench `rates` runs the transistor chain from the VCO through the ILFD, its buffers, the
calibration path and the divider at each rate, with the band the controller's search would keep, vctrl
read off that band's tuning, and the ILFD at the preset table's code (`doc/rates.md`). It checks the
output frequency, I leading Q by a quarter period and exactly N VCO cycles between fb edges, and in the
CI run at 3a61a36 every rate passed at every corner (clk_q 89.9° to 90.1° after clk_i).

Every block testbench was run once, outside CI, at six crossings of the specification's ranges (slow
transistors cold, fast transistors hot at low supply, the passives against each process, and both ends
of temperature at tt). Every testbench passes its own checks there once three testbench stops were
mended. The plan figures that the crossings miss (Kvco/f and the step-to-fine ratio of the VCO with the
passives crossed, the pump's mismatch at the top of the range at low supply) are on the pending list,
and the record is `doc/crossings.md`.

The layout estimate is the divider and its buffers with their wire load doubled. Both settings run in
CI, and `doc/wire-load.md` tabulates every margin at both with how it moved: the ILFD's high edge moves
up by two codes at tt, the quadrature and duty figures by 0.4° and 0.1 % or less, and the loop's lock
figure not at all.

The controller goes through the stock OpenROAD-flow-scripts flow on asap7 with `flow/run.sh`, timed at
the slow and fast Liberty corners with a 5 % derate (`doc/flow.md`). The signoff bench `flow` reads
the route's violations, the derate and the four slacks from the flow's own reports. A planted slip
that types the derate ten times too small (`tests/faults/flow_derate_typo.patch`) is caught by the
derate row.

## CPU

Every command bench prints the CPU of its children as `cpu_s`, one thread an ngspice run, and runs as
many simulations side by side as it finds cores. The whole sign-off must stay within 11,000 CPU
seconds, so that CI ends within about 95 minutes on a machine of two cores. The table gives the
clean-clone run of `bash .ci/run` at 3a61a36 on eight cores, which took 1733 s of wall time and ended
SIGNOFF OPEN with exit 0 (28 of 45 spec items and 3 of 3 faults passed). A fault reruns the bench of its
row at every corner on a patched copy. The share a run is the plan's.

| Bench | Share a run (s) | Runs | tt | ss | ff | tt, wire_div 2 | ss, wire_div 2 | ff, wire_div 2 | Used (s) | Shares (s) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| `vco` | 150 | 3 | 76 | 74 | 129 | | | | 280 | 450 |
| `rates` | 100 | 3 | 85 | 88 | 129 | | | | 302 | 300 |
| `loop` | 650 | 4 | 438 | 437 | 571 | 400 | | | 1846 | 2600 |
| `divbuf` | 700 | 6 | 673 | 575 | 694 | 604 | 458 | 596 | 3601 | 4200 |
| `model` | 200 | 3 | 145 | 140 | 201 | | | | 486 | 600 |
| `logic` | 60 | 1 | 24 | | | | | | 24 | 60 |
| `flow` | 450 | 1 | 445 | | | | | | 445 | 450 |
| fault `pump_bit1_wiring` (model bench) | 200 | 3 | 128 | 112 | 149 | | | | 388 | 600 |
| fault `ctrl_edge_keeps_unlocked` (logic bench) | 60 | 1 | 23 | | | | | | 23 | 60 |
| fault `flow_derate_typo` (flow bench) | 450 | 1 | 542 | | | | | | 542 | 450 |
| measurement tests | | 1 | 13 | | | | | | 13 | 70 |
| **Benches built** | | | | | | | | | **7950** | **9840** |
| Shares of the benches still to come (gating, jitter and spur, one circuit fault) | | | | | | | | | | 1110 |
| **Sign-off** | | | | | | | | | | **10,950 of 11,000** |

The benches built stay inside the sum of their shares. The rates bench went over its 100 s share at
ff, the model bench over 200 s at ff by 1 s, and the flow bench's fault over 450 s, so those three stay
on the pending list. The flow bench took 614 s and its fault 753 s run alone on one core, against 445 and
542 s here, and the same benches used up to 30 % more in earlier clean-clone runs, so the CPU of a
run moves with the load of the machine and the margin to 11,000 s is thin. The cuts, each checked
against the figures of the run before it, are recorded in `doc/failures/vco-bench-cpu.md`,
`loop-cpu-budget.md`, `divbuf-cpu.md`, `flow-cpu.md` and `rates-chain-timestep.md`, and the model
bench's in `doc/model-bench.md`.

The other block benches run outside CI. On earlier revisions `chargepump` took 239, 216 and 223 s at
tt, ss and ff, and 353, 467 and 589 s with `--mismatch`, `ilfd` 1077 s at tt with 12 seeds, 853 s at ss
and 1304 s at ff, and `outbuf` 185, 185 and 207 s. The make targets took 321, 262 and 639 s
(`vco-mismatch` at tt, ss and ff, mirror-footer VCO) and 1140 and 766 s (`divbuf-vco-seeded` at tt and
ss). The crossings of this revision took about 15,000 s on two cores (`doc/crossings.md`).

## Repository

| Path | Contents |
| --- | --- |
| `circuits/` | one subcircuit a cell, and the loop top |
| `benches/<cell>/run.py` | block testbenches, each printing its figures as `name = value` |
| `benches/loop/run.py` | the closed loop (signoff bench `loop`) |
| `benches/divbuf/` | the divider and output buffers under mismatch (signoff bench `divbuf`) |
| `benches/loop/behavioural.py`, `standins.sp` | the first loop on behavioural stand-ins, used to settle the loop parameters |
| `benches/loop/design.py` | loop filter from the linear model |
| `rtl/` | the controller, its generated tables and its file list |
| `scripts/make_tables.py`, `scripts/table_figures.txt` | generator of the pump and preset tables and the recorded figures it reads |
| `model/` | the real-number model of the loop blocks and its two tops |
| `benches/model/` | the model bench: characterisation decks, cold-start and temperature testbenches |
| `benches/logic/` | the logic bench, its cases, the direct fb harness and the reset test |
| `benches/rates/` | the transistor chain from the VCO to fb at the three rates (signoff bench `rates`) |
| `flow/`, `benches/flow/` | the controller's stock-flow script, configuration and constraints, and the bench that reads its reports (signoff bench `flow`) |
| `scripts/crossings.py` | block testbenches at the crossings |
| `rouqabench/` | simulation driver, model runner and measurement code |
| `tests/faults/` | planted slips that the sign-off's fault check applies to a copy |
| `tests/` | tests of the measurement code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, design notes, failure notes and plots |
