# Controller through the stock flow

The controller (`rtl/rouqa_ctrl.sv`, `DAC_BITS` 6) goes through the asap7 platform of
OpenROAD-flow-scripts with one short script, `flow/run.sh OUTPUT_FOLDER`. The script calls the flow's
own Makefile at `$FLOW_HOME` with `flow/config.mk` as the design configuration, runs it from the
output folder and writes every log, report and result there, so nothing lands in `$FLOW_HOME`. It
stops at the final report and `6_final.sdc`, which is all the figures need, and leaves out the GDS
merge. The flow's `make lvs` is never called.

The SystemVerilog reaches synthesis through the flow's own front end: `SYNTH_HDL_FRONTEND = slang`
makes the flow's Yosys read the files of `rtl/rouqa_ctrl.f` with its built-in `read_slang`, and
`VERILOG_TOP_PARAMS` sets `DAC_BITS` to 6. No netlist is made outside the flow.

## Running it

| Command | What it does |
| --- | --- |
| `make flow` | the flow alone, into `build/flow_run` |
| `make flow-bench` or `python3 benches/flow/run.py` | bench `flow`: one run into `build/flow` (or `$SIGNOFF_DIR/flow` under signoff) and its figures |

The bench empties its folder first, because the flow skips any step whose outputs look current. It
fails with no figure when the flow exits non-zero, when a step's log is missing, unfinished or holds
an `[ERROR`, and when a report it reads is missing or does not parse.

## Flow settings

| Setting | Value | Reason |
| --- | --- | --- |
| `CORNER` | WC | synthesis maps against the slow library |
| `CORNERS` | slow fast | every step from the floorplan on loads both, and the repair works on the worse of the two |
| `SLOW_LIB_FILES`, `FAST_LIB_FILES` | `$(WC_NLDM_LIB_FILES)`, `$(BC_NLDM_LIB_FILES)` | SS at 0.63 V and 100 °C, FF at 0.77 V and 25 °C |
| `ADDER_MAP_FILE` | empty | the platform's full-adder chains missed the slow corner (doc/failures/flow-adder-ripple.md) |
| `HOLD_SLACK_MARGIN` | 20 ps | hold is repaired to 20 ps so that routing and extraction keep it positive |
| `SKIP_CTS_REPAIR_TIMING` | 1 | the flow's own repair after the tree is replaced by `flow/post_cts.tcl` |
| `POST_CTS_TCL` | `flow/post_cts.tcl` | sets `::clock_tree_built`, reads the SDC again (from `ROUQA_SDC_FILE`, because `SDC_FILE` is gone by then), repairs and legalises |
| `POST_FINAL_REPORT_TCL` | `flow/corner_report.tcl` | writes the worst paths of each corner after extraction |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 45 %, 0.60 | see CPU below |
| `NUM_CORES` | `nproc` | the cores the run may use |

The stock final report gives only the worst slack over both corners. The flow's final step therefore
also runs `flow/corner_report.tcl` in the same session, on the routed and extracted design, which
writes `6_corner_timing.rpt` with `report_checks -scenes` for each corner and each of max and min
delay.

## Clocks

| Clock | Port | Period | Reason |
| --- | --- | --- | --- |
| ref | `ref_clk` | 2500 ps | 400 MHz reference. Registers use both edges (`pfd_clr` and the fb count samples on the falling edge), so half-period paths are timed from the default 50 % waveform |
| fb | `fb` | 740 ps | the fastest divider output, 16.2 GHz (fastest band at ff) ÷ 2 ÷ 6 = 1.35 GHz, as in the controller's "Counting fb". It clocks the fb count on rising edges and the watchdog's samples on falling edges |
| slip | `slip` | 2500 ps | the PFD flag rises at most once a reference period, and it clocks the slip toggle |

All three clocks carry 25 ps of setup and 10 ps of hold uncertainty for the reference's and the
divider's jitter. After the tree is built the SDC sets them propagated.

`set_clock_groups -asynchronous` separates ref, fb and slip. Every path between them passes a Gray
sample or a two-flop synchroniser (the fb count into ref, the ref count into the watchdog, the
watchdog's toggle and the slip toggle and level into ref), except the reset of the fb and slip flops,
which comes from the ref domain. Its release is safe because `div_rst` and `pfd_clr` hold fb and slip
still until after it. Nothing else is false-pathed.

The derate is 5 % on every cell and net delay, early 0.95 and late 1.05, set in the SDC so that each
step's repair and the final report see it. The flow writes it back into every SDC it hands on, and the
bench reads it from the SDC that the final report loaded.

## Port delays

Delays are given against ref_clk at its port, as seen before the tree, so the tree's latency shows up in
the paths. The flow buffers the input hold paths to cover it.

| Ports | Clock | Max | Min | Reason |
| --- | --- | --- | --- | --- |
| `reg_addr`, `reg_write`, `reg_wdata` | ref rise | 750 ps | 50 ps | the host drives the register port from its own flops on ref, with 30 % of the period for its clock-to-output and wire and 50 ps for its fastest flop |
| `reg_rdata` | ref rise | 750 ps | 0 | the host reads on its next rising edge, and 750 ps + 750 ps leaves 1 ns for the read mux |
| `rst_n` | ref rise | 750 ps | 50 ps | the power-on reset is asynchronous and reaches only the reset synchroniser, so its delay just bounds the wire |
| `ref_lost` | fb fall | 222 ps | 0 | refmon sets the flag on an fb falling edge and a synchroniser takes it into ref, so 30 % of the fb period bounds its output |
| analog controls (`en_*`, `band`, `dac`, `icp`, `msel`, `cal_sel`, `cal_en`, `hold`, `preset`, `div_rst`, `out_en`, status) | ref rise | 1250 ps | 0 | each level must settle within half a period so that `hold`, `pfd_clr` and `div_rst` reach their blocks in the order of a divider restart, and nothing samples them on ref |
| `pfd_clr` | ref rise | 500 ps | 0 | it leaves on the falling edge and must release the PFD's flip-flops, recovery included, before the restarting rising edge |

Every input is driven by a `BUFx2` and every output carries 4 fF.

## Results

Bench `flow` at commit 3b73b51 (the configuration above), one run pinned to one core:

| Figure | Value | Limit |
| --- | --- | --- |
| `route_violations` | 0 | max 0 |
| `derate_pct` | 5.00 % | min 5 |
| `setup_slack_slow_ns` | 0.2401 (fb count increment) | min 0 |
| `hold_slack_slow_ns` | 0.0437 | min 0 |
| `setup_slack_fast_ns` | 0.4985 | min 0 |
| `hold_slack_fast_ns` | 0.0181 | min 0 |
| `cpu_s` | 775.9 | share 450 |

The design has 3158 instances, 361 µm² of cells on a 717 µm² core. At the slow corner fb could run at
2.0 GHz and ref at 470 MHz (`report_clock_min_period` in `6_finish.rpt`).

With `tests/faults/flow_derate_typo.patch` applied to a copy of the same commit, the derate is typed as
0.005 and the bench printed `derate_pct = 0.50`, so row `derate` fails. Every other row still passes
(0 violations, setup slack 0.2610 and 0.5087 ns, hold slack 0.0409 and 0.0192 ns at slow and fast), which
is why the derate has a row of its own. That run took 778.0 CPU s.

### CPU

The run takes 776 CPU seconds, over the 450 s share, of which 741 s are in the steps' own logs. Detailed routing alone takes 518 s: pin access
about 55 s, then four iterations of 163, 171, 85 and 27 s (764, 96, 49 and 0 violations). Global
routing takes 81 s, 65 s of it in its own pin access, and the other sixteen steps 142 s together, each about
4 s of it to read both corners' Liberty. Placement at 35 % utilization made the first routing iteration
slower (201 s), and at 60 % the router stalled at 3 violations after seven minutes, so 45 % stays.
Two more bench runs on copies of a5f2ca4 cut little. With `-no_pin_access` in `DETAILED_ROUTE_ARGS` the
router reuses the access points of global routing and the run took 748.8 s with the same figures.
With `MAX_ROUTING_LAYER` at M5 it took 786.2 s (setup slack 0.2293 ns at slow). Neither is used.

## What it does not cover

The bench judges the flow's own timing of the routed design at its two Liberty corners (WC and BC NLDM,
RVT only), with its own parasitic extraction. It does not stream or check a GDS, run DRC or LVS on it,
or judge power, IR drop or antennas. The port delays stand in for blocks that are not drawn: the
analog cells, refmon and the host. Signoff's own timing checks (`signoff help timing`) are not
configured for the controller, because its configuration is of kind models. The controller at
`DAC_BITS` 7 does not go through the flow.
