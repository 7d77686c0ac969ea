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

## What the crossings show

Every block testbench passes its own checks at every crossing once the testbench itself can run
there. Three testbenches could not run at first, each for a reason of the testbench rather than the
cell, and they are described under "Failures". The figures that move furthest from the three corners
are the loop gain terms when the passives cross the transistors, the pump's range ends at low supply
and high current, and the slip threshold of the PFD.

**VCO.** The band bank reaches 4.8 and 6.4 GHz inside the control range at every crossing, and adjacent
bands overlap by 2.5 % or more (ss_rc_low is the least). The slowest bank top is 7.40 GHz at ss_cold,
where 6.4 GHz lands in band 1, and the fastest bank bottom is 4.10 GHz at ff_hot_low, where 4.8 GHz
lands in band 14. Kvco over f at the 6.4 GHz landing is 0.278 per volt at ss_rc_low and 0.837 per volt at
ff_rc_high, against 0.46 at tt and the plan's 0.45 ± 30 %. These two crossings are the cases with R and
C at the other extreme of the corner that the model bench already runs (DR-28), and the VCO figures
show the cause there: the fine path follows the transistors while the fixed current follows 1/R.

**Pump.** At ss_rc_low, where Icp is highest (1/R with R at −20 %) and the supply lowest, the up source
runs out of headroom at the top of the control range. Up/down mismatch at code 15 and vctrl 0.515 V is
−10.6 % against the plan's 5 %, and the idle node sits 22 mV below vctrl there. Current at vctrl 0.15 V
falls by up to 35.2 % at ss_rc_low and 28.9 % at tt_hot, against 24.7 % at tt. At the 6.4 GHz landing
(0.310 V at ss_rc_low) up and down still agree within 0.25 %, and the lock lands between 0.27 and 0.39 V
at every crossing, inside the range where the sources hold.

**PFD.** The slip flag rises between 30 and 60 ps of error at ff_hot_low and between 120 and 150 ps at
ss_cold, the same spread as at the corners (the pending item pfd-slip-window). Every sign is right and
the dead-zone pulse stays between 30.6 and 47.4 ps.

**Bias.** At ss_cold the pump's down current takes 137.9 ns after en to come within 1 % of its final
value, against the 100 ns Start step. The pump stays on hold with the filter preset until the band
search has run (about 1 µs), so the loop does not see it, but the figure belongs with the open item
bias-preset-time. vmid sits 24 mV below vdd/2 at ss_rc_low and 18 mV at tt_hot, which moves the
preset frequency by about one percent, far less than a band step.

**ILFD.** The three lock windows stay inside the code range at every crossing, and the lock range at the
6.4 GHz centre code reaches −12.0 % on the low side at ss_rc_low, the least of all and 2 % clear of the
10 % aim. At ss_cold the free-running ring at code 2 runs at 0.21 GHz, the low end of the tail DAC at
the cold slow crossing, which stopped the testbench at first. The swing at the centre code is 0.36 V at
ff_hot_low, against the 0.55 V that the plan asks of the next cell (DR-18).

**Calibration path, divider and output buffer.** All checks pass at every crossing. The ÷2 works up to
12 GHz at ss_cold and ss_rc_low, above the highest band top there. The output buffer's duty stays
within 0.1 % of 50 % and its delay within 18.2 to 26.4 ps.

## Failures

A testbench that stopped counts as a failure until its cause is known. Four stops were found, and
none of them is a fault of a cell.

| Block | Crossing | Stop | Cause | Done |
| --- | --- | --- | --- | --- |
| chargepump | ss_cold | "Transient op failed" in the preset deck, so the testbench printed nothing | Newton from scratch at −40 °C, as for the ff DC decks | the preset deck is retried with a 10 GΩ shunt (`doc/failures/crossings-chargepump.md`) |
| ilfd | ss_cold | "only 2 rising edges in the window" on the free-running curve | code 2 runs at 0.21 GHz there, below the 0.25 GHz that three edges in the window can read | one period is read where the window holds only two edges (`doc/failures/crossings-ilfd.md`) |
| ilfd | ss_cold, tt_cold | "Transient op failed" at the centre code (ss_cold) and at code 63 (tt_cold), then a stall at 2.5 ps | the divider deck's operating point at −40 °C, and its 1 ps retry does not apply to an operating-point failure | a retry at 1 ps and then with a 10 GΩ shunt was run on an uncommitted copy and passes at both (`doc/failures/crossings-ilfd.md`) |
| vco | tt_cold | "Timestep too small ... trouble with node en" in the 4.8 GHz landing under both operating-point options | the time-step stall of `doc/failures/vco-bench-timestep.md`, at the 6 ps cap | the 3 ps cap of ff, applied below 0 °C, was run on an uncommitted copy and passes (`doc/failures/crossings-vco.md`) |

The pump at tt_cold needs the VCO's landing, so it ran after the VCO's run on the copy and takes its
`vctrl_6g4_v`. Where a figure below comes from a copy, its run line says so.
