# Block testbenches at the crossings

The three sign-off corners move process, supply, temperature and the passives together: ss is slow
transistors at 0.665 V and 110 °C with R and C at +20 %, and ff is fast transistors at 0.735 V and
−40 °C with R and C at −20 %. The specification's ranges also allow the combinations in between, and a
block can fail at one of those while it passes at all three corners. We ran each leaf block's
shortest testbench once at six such crossings, outside CI:

| Crossing | Process | vdd (V) | Temperature (°C) | rscale | cscale | cwire (fF) |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold | ss | 0.665 | −40 | 1.2 | 1.2 | 0.18 |
| ff_hot_low | ff | 0.665 | 110 | 0.8 | 0.8 | 0.12 |
| ss_rc_low | ss | 0.665 | 110 | 0.8 | 0.8 | 0.12 |
| ff_rc_high | ff | 0.735 | −40 | 1.2 | 1.2 | 0.18 |
| tt_cold | tt | 0.70 | −40 | 1.0 | 1.0 | 0.15 |
| tt_hot | tt | 0.70 | 110 | 1.0 | 1.0 | 0.15 |

A crossing is the corner of its process from the limits file with the other values given as
overrides, so wire_div, sigma_vt and mismatch_samples stay those of the process corner.

## Running them

`scripts/crossings.py` runs a block's own testbench with `rouqabench.sim.corner` answering the
crossing wherever the testbench asks for its corner, so no testbench needs a crossing option. Each
output is kept in `build/crossings/<crossing>/<block>.out`, whose first line gives the command, the
commit, the exit status and the CPU seconds of the run.

| Target | Runs |
| --- | --- |
| `make crossings` | every block at every crossing, the vco first at each |
| `make crossing BLOCK=ilfd CROSSING=ss_cold` | one block at one crossing (tt, ss and ff are accepted too) |
| `python3 scripts/crossings.py table` | the kept outputs as one table a block |

The runs use these options, which are the shortest that still make every check of the testbench
and print the figures that the plan asks of the block:

| Block | Testbench run | Left out |
| --- | --- | --- |
| bias | `benches/bias/run.py` | nothing |
| pfd | `benches/pfd/run.py` | nothing |
| chargepump | `benches/chargepump/run.py`, with `--landing` at a crossing | the mismatch samples (`--mismatch`) |
| vco | `benches/vco/run.py` | the full sweep and the mismatch samples |
| calpath | `benches/calpath/run.py` | nothing |
| divider | `benches/divider/run.py` | nothing |
| ilfd | `benches/ilfd/run.py --no-sensitivity` | the per-device offset runs and the seeded samples |
| outbuf | `benches/outbuf/run.py --nominal-only` | the per-device offset runs (edge σ) |

The pump's figures at the landing need the vctrl where the VCO lands at 6.4 GHz. At tt, ss and ff the
pump testbench keeps its own value. At a crossing the script passes `--landing` with `vctrl_6g4_v` from
the vco run at the same crossing, so the vco runs first.

The loop filter is passive and ideal (R, C1 and C2 scaled by rscale and cscale), so it has no testbench
of its own. Its values at each crossing follow from the table above.
