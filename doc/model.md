# Real-number model

The model is the loop written as SystemVerilog blocks that pass real values (currents, voltages,
frequencies) and logic edges, so that the controller can run around it in Icarus for the many
microseconds of a cold start. Each block reads like its equations and takes its numbers from a params
file that a bench writes from its own transistor runs at the corner. We keep one block a file in
`model/`:

| File | Block |
| --- | --- |
| `rouqa_params.sv` | package that reads the params file and holds the table look-ups |
| `rnm_pfd.sv` | three-state PFD with its reset overlap, clear input and slip flag |
| `rnm_pump.sv` | up and down currents from the pump table, hold and enable |
| `rnm_filter.sv` | R, C1 and C2 solved exactly between pump events, and the preset |
| `rnm_vco.sv` | band table over vctrl, temperature drift, edges from the integrated phase |
| `rnm_calpath.sv` | VCO ÷2 for calibration and the mux into the divider |
| `rnm_ilfd.sv` | injection-locked ÷2 with its lock window, quadrature outputs |
| `rnm_divider.sv` | ÷(6 + msel) with the synchronous restart |
| `rnm_refmon.sv` | reference monitor |
| `rnm_outgate.sv` | output gate |
| `rnm_loop.sv` | the loop blocks wired together, shared by both tops |
| `rouqa_model.sv` | the controller (`rouqa_ctrl`) around the loop, with refmon and four output gates |
| `rouqa_loop_model.sv` | the loop with its controls as ports, for the model and loop benches |

The timescale is 1 ps with a resolution of 1 fs, so VCO edges are placed to a femtosecond. Every block
evaluates its inputs once more after the events of time zero (`#0`), so that a value set there before
the block listened is not missed.

## Blocks

**PFD.** A ref rising edge sets up and an fb rising edge sets dn. Once both are high they are reset
together `pfd_reset` later, so every cycle has an overlap of that width. At the end of each pulse the
slip flag is set to whether the pulse, from the first of the two rising edges to the reset, was wider
than `pfd_slip`, and it holds that value until the next pulse ends. While `pfd_clr` is high both sides
stay reset and an edge sets nothing, and an edge that arrives during the reset overlap is lost, as in
the flip-flops.

**Pump.** The current into vctrl is

    I = up · Iup(icp, vctrl) − dn · Idn(icp, vctrl)

with both currents read from the tables at the vctrl of the moment a switch moves, and then held until
the next PFD event. Hold steers both sources away (I = 0), and so does en_bias low. Between grid points
the tables are interpolated linearly, and outside the grid the current falls linearly to zero at 0 V
and at vdd.

**Loop filter.** With Q = C2·vctrl + C1·vc1 and d = vctrl − vc1, the state equations are

    dQ/dt = I
    dd/dt = I/C2 − d/(R·Cs),    Cs = C1·C2/(C1 + C2)

and with I constant between events they are solved exactly:

    Q(t) = Q0 + I·t
    d(t) = d∞ + (d0 − d∞)·e^(−t/τ),    d∞ = I·R·C1/(C1 + C2),  τ = R·Cs
    vctrl = (Q + C1·d)/(C1 + C2),    vc1 = (Q − C2·d)/(C1 + C2)

At every pump event the filter publishes this trajectory (a level, a ramp and a decaying term), and the
VCO and the pump evaluate it at the time they need, so the VCO sees the exact vctrl. The `vctrl` and
`vc1` nets that a testbench reads are refreshed whenever vctrl has moved by 1 mV, which keeps Icarus
fast through long pump pulses. Preset ties both nodes to `vmid` while it is high. At time zero the
filter holds `vctrl_start` and `vc1_start`.

**VCO.** The frequency is the band's row of the table at the present vctrl, scaled for temperature:

    f = fband(vctrl) · (1 + vco_tc · (temp_c − temp))

The VCO integrates its phase and places each edge where the phase reaches the next half cycle. Over each
half cycle it uses the frequency at the half cycle's midpoint, and a change of the filter's trajectory,
the band or the temperature keeps the phase accumulated so far and places the next edge again. The
variable `temp_c` sits in each top and starts at the params file's `temp`. A testbench can move it
hierarchically (for example `dut.temp_c = 110.0`) after time zero.

**Calibration ÷2 and mux.** While `cal_en` is high a toggle divides the VCO by 2. `cal_sel` high routes
it to the divider, and low routes the ILFD's I output (the divider's tap).

**ILFD.** The ring's free-running output frequency f_free is read from the table at the DAC code. It is
locked while

    f_free · (1 − low) ≤ f_vco / 2 ≤ f_free · (1 + high)

and then its two stages step on every VCO edge, so I and Q run at f_vco / 2 with Q one VCO half period
behind I. Outside the window it runs at its own f_free, so that a count through an unlocked ILFD
differs from the locked count, which is how an unlocked injection-locked divider behaves (as described in
"A Fully Integrated Multi-Band Multi-Output Synthesizer with Wide-Locking-Range 1/3 Injection Locked
Divider", Chapter VI, Section 2). Beyond the table's codes f_free follows the end segment and stops at
zero. `ilfd_locked` is readable in both tops.

**Divider.** fb rises on the second div_in rising edge after the restart is released and then every
6 + msel edges. The restart shifts zeros into the counter, so the divider asserts that `div_rst` was
high for at least four div_in edges.

**Reference monitor and output gates.** refmon counts fb falling edges since the last ref rising edge
and sets `ref_lost` at two, which stays set until `out_en` is low. Each output gate is a latch that is
open while its clock is low, so it stops the output low and never cuts a pulse. It is cleared while the
ILFD is off. The transistor gate has a synchroniser ahead of the latch, and its two output cycles are
left out of the model.

## Tops

`rouqa_model #(DAC_BITS)` has the ports ref_clk, rst_n, reg_addr, reg_write, reg_wdata, reg_rdata,
clk_i, clk_ib, clk_q, clk_qb and fb. A testbench may read `u_ctrl.*`, `vctrl`, `vc1`, `ilfd_locked` and
`f_vco` hierarchically, and write `temp_c`.

A testbench should leave rst_n unassigned in its declaration and drive it low at time zero, because an
initialised `logic rst_n = 0` gives Icarus no falling edge, and the controller's flops that run on fb
stay unknown until fb moves.

`rouqa_loop_model #(DAC_BITS)` takes the controller's outputs as input ports (en_bias, en_vco, en_ilfd,
band, dac, icp, msel, cal_sel, cal_en, hold, preset, div_rst, pfd_clr) and ref_clk, and drives fb. It
holds the same `temp_c`, `vctrl`, `vc1`, `ilfd_locked` and `f_vco`.

## Parameters

Each bench writes the params file into its own run folder and passes it as `+params=<file>`. A line
holds one key and its values separated by spaces, and `#` starts a comment. The reader stops the run
with `$fatal` on a missing key, a line it cannot parse, a key given twice, a table row of the wrong
length or a value out of range. The model bench (`benches/model/run.py`) measures every key at the
corner from the block testbenches on transistors, and the loop bench measures the few its model run
needs. The logic bench uses fixed tt-like values in `benches/logic/base.params` instead, which are the
cases' values and not measurements.

| Key | Values | Meaning | How it is measured |
| --- | --- | --- | --- |
| `corner` | name | informational | the corner of the run |
| `vdd`, `temp` | V, °C | the corner | the corner's supply and temperature |
| `r`, `c1`, `c2` | Ω, F, F | loop filter | the filter cell's values times rscale and cscale |
| `vmid` | V | preset level | the bias cell's vmid in DC |
| `vctrl_start`, `vc1_start` | V, V | filter state at power-up | set by the case (0 V, a rail, or the loop bench's start) |
| `pump_v` | v0 … vK | vctrl grid of the pump table, ascending, at most 24 points | chosen by the bench |
| `pump_up` | code i0 … iK | up current (A, positive), one line for each code 0 to 15 | DC sweep of vctrl with up on, pump bench deck |
| `pump_dn` | code i0 … iK | down current (A, positive), one line for each code 0 to 15 | the same sweep with dn on |
| `vco_v` | v0 … vK | vctrl grid of the VCO table, ascending, at most 24 points | chosen by the bench |
| `vco_f` | band f0 … fK | VCO frequency (Hz), one line for each band 0 to 15 | frequency counted in a VCO transient at each band and vctrl |
| `vco_tc` | 1/K | relative change of f a kelvin at fixed vctrl | VCO at fixed vctrl at −40 and 110 °C |
| `ilfd_code` | c0 … cK | DAC codes of the ILFD table, ascending, at most 2^DAC_BITS − 1 | chosen by the bench |
| `ilfd_free` | f0 … fK | free-running ILFD output frequency (Hz) at those codes | ILFD transient without injection |
| `ilfd_lock` | low high | lock range as fractions of f_free | lock edges found with short lock tests at one rate |
| `pfd_reset` | s | up and dn overlap of the reset path | PFD transient with a known phase error |
| `pfd_slip` | s | pulse width above which slip is set | PFD transient over a sweep of phase error |

vctrl outside the VCO grid is an assertion failure, so the grid must span every voltage the filter can
reach while the VCO runs.

## Assertions

The model reports each of these with `$error`, and `rouqabench/rnm.py` turns any `$error` into a failed
run (`AssertionFailure`), as it does a `$fatal`, a crash or a testbench that prints no figure.

| Check | Where | Rule |
| --- | --- | --- |
| Pump range | `rnm_filter` | vctrl within 0 V to vdd at all times |
| Control range | `rouqa_model` | vctrl within 0.15 V to vdd − 0.15 V while `locked` is high, until refmon flags a lost reference (the pump then runs vctrl down before the controller, which has lost its clock, can drop `locked`) |
| VCO grid | `rnm_vco` | vctrl inside the VCO table's grid while the VCO runs |
| Known controls | both tops | no X or Z on any control at a ref rising edge (in `rouqa_model`, once rst_n has been high) |
| Gated outputs | `rouqa_model` | no rising edge on clk_i, clk_ib, clk_q or clk_qb while the controller or the ILFD is unlocked |
| Divider restart | `rnm_divider` | div_rst high for at least four div_in edges, msel 0 to 2 |

`rouqa_model` reports its first 20 assertion failures and then one line saying that it stops, so that a
broken run keeps a readable log, and the blocks report vctrl outside a range each time it leaves it.
Icarus 13 returned wrong `$isunknown` results on concatenations of ports in these tops, so the X check
uses an XOR reduction compared with `1'bx`.

## Runner

`rouqabench/rnm.py` compiles a testbench with `iverilog -g2012` into a run folder (`compile`), runs it
with `vvp` and `+params=` (`simulate`), and returns every line of the form `name = number` along with
the CPU seconds of the run. `run` does both and raises `SimError` on a missing tool, a failed compile, a
`$fatal`, a runtime error of vvp, a non-zero exit or no figure, and `AssertionFailure` on any `$error`.
`judge` reads a log into its figures, its `$error` lines and its fatal lines, and `params_text` and
`write_params` write a params file from a dictionary. `model_sources` lists the model's files in compile
order, with the controller's from `rtl/rouqa_ctrl.f` when the top needs it.

## Tests

`tests/test_model.py` checks the blocks against answers worked out independently:

| Test | Known answer |
| --- | --- |
| Filter step | 30 µA for 10 ns from vmid, against the state equations solved by matrix exponential, within 0.1 mV |
| VCO count | rising edges over 200 ns against the table's frequency at vmid, for two bands and 100 K of drift |
| VCO phase | times of rising edges 100, 200 and 300 while 10 µA charges the filter, against the integral of f(vctrl) with vctrl from the state equations, within 0.5 ps |
| Divider ratio | VCO edges per fb edge through the calibration path, 12, 14 and 16 |
| ILFD count | 32 reference cycles through the ILFD at a locked code and two unlocked codes |
| Pump charge | the charge of a 200 ps pulse either way and of a 20 ps pulse, with the reset overlap |

`tests/test_rnm.py` runs a known answer through the runner and checks that a missing key, a garbled
line, a value out of range, a missing params file, an X control, vctrl off the VCO grid, a testbench
without figures, a missing iverilog, a compile error, a `$fatal` and a divider restart of one div_in
edge each fail, and it reads figures, errors and fatal lines from a sample log. Around a stand-in
controller (`tests/cases/logic/model_stub_ctrl.sv`) it checks that `rouqa_model` runs clean with its
outputs open, and fails on output edges while the controller or the ILFD is unlocked, on an unknown
control and on vctrl outside the control range while locked.

## Logic bench

The logic bench (`benches/logic/run.py`, signoff bench `logic`) runs the controller's self-checking
cases around the model and the controller's reset test. It compiles each testbench once for each DAC
width, writes each case's params file into the case's run folder, and runs the cases side by side on
the cores it may use. A case's failures are the checks its testbench counted as failed plus every
assertion failure of the model. The bench exits non-zero when a testbench cannot run (a failed
compile, a `$fatal`, a missing reset test, or a case that prints no `failures` line).

Every case starts from the base set in `benches/logic/base.params`. These are tt-like values typed from
the block figures in the README (the VCO band ends of the tuning sweep, an ILFD window of codes 8 to 21
at 6.4 GHz, Icp = 15 µA + 3 µA × code). They are the cases' values and not measurements, and each case
changes only what its rule needs.

Most cases run the controller around `rouqa_model` (`logic_tb.sv`). The long sweeps would not fit the
bench's 60 CPU seconds on the model, so three cases replace the analog loop by a direct fb harness
(`fb_harness.sv`, around `rouqa_ctrl` in `harness_tb.sv`). The harness reads the same params file and
answers the controls as the loop would. With the loop closed on a band that reaches the target inside
the control range, fb locks to ref after 24 slipping cycles and then follows each ref edge by the
case's skew plus a uniform jitter. Otherwise fb runs free at the frequency that the band, the held
vctrl and the ILFD code give, and slip stays high while the loop is closed and not in lock, as the
PFD's would.

| Case | Rule | Loop | Passes when |
| --- | --- | --- | --- |
| `cold_2g4`, `cold_2g8`, `cold_3g2` | cold start at each rate | model | lock, the edges found are the window of the held VCO and equal the window at N·400 MHz, the code is their midpoint, and the outputs run at the rate 0.5 µs later |
| `preset_below`, `preset_above` | DR-4 | model | as a cold start, with the ILFD 35 % faster (window 2 to 12) or moved up 12 codes (window 20 to 33), and the preset read from the PRESET register outside the window |
| `dac7` | DR-39 | model, DAC_BITS 7 | as a cold start, with the window at about codes 63 to 108 and the preset outside it |
| `narrow_lock` | exact count | model | as a cold start, with a lock range of 2 %, so that code 14 alone locks and codes 13 and 15 count 31 and 33 |
| `band_gap` | DR-11 | model | 6.4 GHz lies between band 4 (6.49 GHz at its bottom) and band 5 (6.36 GHz at its top): a second preset shows the other band tried, then cal_fail with no output edge |
| `unreachable_trim` | cal_fail | model | the ILFD runs three times too fast at every code: cal_fail, and no output edge before it or in the 1 µs after it (`cal_fail_gated`) |
| `half_rate` | DR-16 | model | codes below the window free-run at 1.6 GHz, so fb runs at exactly half the reference rate while they are counted: lock, right edges, no reference loss in STATUS and no restart |
| `acquisition` | DR-15 | model | the pump at 40 % of the base set, so acquisition is slow and slips: lock with no restart |
| `ref_loss` | loss and return of the reference | model | the reference stopped high for 20 periods in lock: the last output edge within 4 periods, STATUS flags the loss after it returns, and the loop locks again with outputs at the rate |
| `disable` | disable and enable | model | disable in the start step, 20 cycles into the band search, 20 cycles into the edge search (each step read from the controls) and in lock: out_en falls at the write, the VCO and ILFD two cycles later, and the last enable locks |
| `skew` | DR-5 | harness | fb −50 to +50 ps from ref in 1 ps steps with ±2 ps of jitter, a cold start and 1000 cycles in lock at each skew (about 230,000 reference cycles): the same right edges and no loss of lock at every skew |
| `in_lock` | DR-6 | harness | fb at −25, −5, 0, +5 and +25 ps with ±3 ps of jitter, 8000 cycles in lock at each (46,000 cycles with the cold starts): no restart |
| `band_edges` | DR-13 | harness | the VCO table scaled so that each end of each band lies 0.5 % above or below 6.4 GHz (64 cold starts): the band kept holds the target, and where no band holds it cal_fail is set |

The skew and in-lock sweeps are shorter than the 10⁴ cycles a skew and 100 µs a skew of the design
review, to fit the bench's CPU share. Every analog case also holds the PFD start rule: hold is high
whenever div_rst rises and stays high until div_rst falls, and pfd_clr is high up to the last reference
cycle before the release. out_en may rise only with locked. The model's own assertions (control range
while locked, no output edge while the controller or the ILFD is unlocked, no unknown control) count as
failures of the case.

The bench prints `case_<name>` (the failures of each case), the cases' own figures (lock time, edges as
low × 1000 + high, the held VCO's error against N·400 MHz), `x_outputs_dac6` and `x_outputs_dac7` from
the reset test, and the rows' figures `failures`, `cal_fail_gated`, `x_outputs` and `cpu_s`.

### Results

`python3 benches/logic/run.py`, pinned to one core, on the model branch at b066bc3 with the controller
of ctrl at bec2566 (the same figures came from ab5ee43, which checked the outputs 1 µs after lock, in
47.1 CPU s):

| Figure | Value |
| --- | --- |
| failures | 0 (every case) |
| cal_fail_gated | 1 |
| x_outputs | 0 (DAC_BITS 6 and 7) |
| cpu_s | 37.4 (the machine was shared with other simulations, and the CPU of a case rises with that load) |
| cold start to lock at 2.4 / 2.8 / 3.2 GHz (µs) | 3.80 / 4.08 / 4.16 |
| cold start with the preset outside the window, below / above (µs) | 4.06 / 4.52 |
| cold start with the 7-bit DAC, window 63 to 108 (µs) | 5.02 |
| held VCO during the edge search, against N·400 MHz (%) | +0.03 / +0.04 / +0.04 |
| last output edge after the reference stopped (reference periods) | 1.51 |

Run one case at a time at 203d55e, the cases took 0.8 to 2.5 CPU s each on the model
and 1.4 to 7.9 s on the harness (`skew` 7.9 s, `band_edges` 3.0 s, `in_lock` 1.4 s).

The cold-start times are those of the base set, not of a corner; the model bench gives the cold start
from characterised parameters.

The same bench on a copy with the planted controller fault applied (`tests/faults/ctrl_edge_keeps_unlocked.patch`,
the high edge taken from the first unlocked code) printed 112 failures in 49.8 CPU s at ab5ee43: every
case that calibrates the edges failed on them, and `skew` failed at all 101 skews.

The bench also caught each of these slips planted by hand in scratch copies of the same controller (not
committed): hold released one cycle before the divider and pfd_clr released three cycles early
(`cold_3g2`, PFD start rule), the low edge taken from the last unlocked code (`cold_3g2`), a count of 31
taken as locked (`narrow_lock`), the other band never tried (`band_gap`), out_en raised before lock
(`cold_3g2`, 22 failures), the rings turned off one cycle after out_en (`disable`), and loss of lock armed
during acquisition (`acquisition`). Removing the restart on the reference monitor's flag was not caught,
because the watchdog restarts the sequence as well.

The controller of ctrl at dc83e41 failed 34 checks in 11 cases. It declared reference lock after one
clean window while the filter was still settling, so the VCO was held 1 to 2.3 % off during the edge
search (`doc/failures/logic-hold-before-settling.md`), and it counted only rising edges of slip, so a
band 0.5 to 0.7 % short of the target was declared locked (`doc/failures/logic-slip-level.md`). Both
were repaired in the controller (four clean windows in a row, and slip read as a level too).
