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
value (59.7 ns at tt, 41.5 ns at ss), against the 100 ns Start step. The pump stays on hold with the filter preset until the band
search has run (about 1 µs), so the loop does not see it, but the figure belongs with the open item
bias-preset-time. vmid sits 24 mV below vdd/2 at ss_rc_low and 18 mV at tt_hot (21 mV at ss), which moves the
preset frequency by about one percent, far less than a band step.

**ILFD.** The three lock windows stay inside the code range at every crossing, and the lock range at the
6.4 GHz centre code reaches −12.0 % on the low side at ss_rc_low, the least of the crossings and more
than the −10.5 % at ss. At ss_cold the free-running ring at code 2 runs at 0.21 GHz, the low end of the tail DAC at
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
| ilfd | ss_cold, tt_cold | "Transient op failed" at the centre code (ss_cold) and at code 63 (tt_cold), then a stall at 2.5 ps | the divider deck's operating point at −40 °C, and its 1 ps retry does not apply to an operating-point failure | the divider deck is retried at 1 ps and then with a 10 GΩ shunt (`doc/failures/crossings-ilfd.md`) |
| vco | tt_cold | "Timestep too small ... trouble with node en" in the 4.8 GHz landing under both operating-point options | the time-step stall of `doc/failures/vco-bench-timestep.md`, at the 6 ps cap | the 3 ps cap of ff now applies below 0 °C too (`doc/failures/crossings-vco.md`) |

The last two mends were made after most runs. The figures of the ilfd at ss_cold and tt_cold and of
the vco at tt_cold below come from uncommitted copies that carried the same change, and their run
lines say so. The pump at tt_cold takes the landing of the VCO's run on the copy.

## Figures at tt, ss and ff before and after the testbench changes

The pump and ILFD testbenches were changed only so that they run at a crossing (the preset retry, the
tap level by process and the one-period free-running read). Both were run at tt before and after the
change with the options above. The pump printed 469 figures and the ILFD 32, and every one of them is
equal, apart from `cpu_s`:

| Testbench at tt | Before | After |
| --- | --- | --- |
| chargepump | 9821471 (testbenches as at aa3d272), 180 CPU s | c5689fa, 198 CPU s |
| ilfd `--no-sensitivity` | 9821471 (testbenches as at aa3d272), 395 CPU s | c5689fa, 397 CPU s |

The measurement tests (`python3 -m pytest tests`) pass after the change. No CI testbench was run for this
record, and the sign-off was not run.

## VCO cell with the resistor footer

The VCO cell with a resistor footer landed during this work (7c76137). Its vco testbench also prints
the hold range (fine range, step and drift) and was run again at every corner and crossing. The
calibration path's testbench holds only the calibration path and the divider, driven from sources, so
the VCO cell does not enter it. It was run again at tt on the merged cells, and every figure is equal to the run before.

On the new cell the band bank again holds 4.8 and 6.4 GHz at every crossing where the testbench ran,
with 2.8 % or more of overlap. Two figures of the plan are missed at ss_rc_low. The largest band step
is 0.81 of the smallest fine range against the plan's two thirds (0.38 at tt, 0.57 at ss), so the
fine range exceeds the step by only 1.9 %, and Kvco over f at the 6.4 GHz landing is 0.304 per volt.
At ff_rc_high Kvco over f is 1.04 per volt, against 0.84 on the previous cell, so the crossed loop gain
moves further on the new cell at that end. At tt_cold its testbench stalls in the band-ends deck with
the same "trouble with node en" as the previous cell.

## Open items

The following figures of the plan are missed at a crossing and are listed as open items with their
figures. None of them stops a block from working.

| Item | Figure at the crossing | Plan |
| --- | --- | --- |
| Kvco over f at the 6.4 GHz landing | 0.278 and 0.837 per volt at ss_rc_low and ff_rc_high (0.304 and 1.044 on the resistor-footer cell) | 0.45 per volt within 30 % |
| Band step over fine range, resistor-footer cell | 0.81 at ss_rc_low | two thirds or less |
| Pump up/down mismatch over the control range, no offsets | −10.6 % at code 15 and 0.515 V at ss_rc_low | 5 % |
| Pump current at vctrl 0.15 V | −35.2 % at ss_rc_low, −28.9 % at tt_hot | listed as pump-compliance |
| Start of the pump's reference after en | 137.9 ns at ss_cold | within the 100 ns Start step |
| PFD slip threshold | 30 to 60 ps at ff_hot_low, 120 to 150 ps at ss_cold | about 100 ps |

## Figures

Each table gives a block's figures at tt, ss and ff and at the six crossings, as printed by the run
named in its last line (exit status, CPU seconds and commit). A "+" after the commit marks uncommitted
edits to the crossing script's table step or to this record at the time of the run, never to a
testbench. A run on an uncommitted copy says so in the list below its table. The pump's per-point
currents (`i_up_ua_c<code>_v<mV>` and `i_dn_ua_c<code>_v<mV>`, 16 codes at 9 or 10 levels) are left
out here; the compliance, mismatch and idle figures are taken from them. These are schematic figures
of `scripts/crossings.py all`, `make crossings` or `make crossing`.

### vco, previous cell

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt_cold | tt_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cpu_ends_s | 63.1 | 50.84 | 102.5 | 84.49 | 82.63 | 55.4 | 85.12 | 92.57 | 42.69 |
| f_min_ghz | 2.841 | 1.837 | 4.563 | 1.847 | 4.097 | 2.979 | 2.492 | 2.859 | 2.861 |
| f_max_ghz | 10.51 | 6.929 | 16.16 | 7.395 | 13.09 | 9.576 | 11.38 | 10.98 | 10.17 |
| band_overlap_pct | 11.32 | 6.077 | 17.65 | 10.13 | 7.888 | 2.468 | 30.64 | 14.54 | 8.724 |
| f_b0_low_ghz | 8.811 | 6.062 | 12.94 | 6.208 | 11.42 | 8.731 | 8.089 | 8.948 | 8.75 |
| f_b0_high_ghz | 10.51 | 6.929 | 16.16 | 7.395 | 13.09 | 9.576 | 11.38 | 10.98 | 10.17 |
| f_b1_low_ghz | 8.174 | 5.617 | 12.06 | 5.697 | 10.71 | 8.217 | 7.407 | 8.27 | 8.158 |
| f_b1_high_ghz | 9.852 | 6.482 | 15.22 | 6.856 | 12.37 | 9.073 | 10.57 | 10.26 | 9.571 |
| f_b2_low_ghz | 7.559 | 5.16 | 11.25 | 5.229 | 10 | 7.622 | 6.835 | 7.646 | 7.553 |
| f_b2_high_ghz | 9.117 | 5.958 | 14.24 | 6.287 | 11.57 | 8.425 | 9.766 | 9.49 | 8.873 |
| f_b3_low_ghz | 6.96 | 4.739 | 10.41 | 4.777 | 9.295 | 7.069 | 6.241 | 7.024 | 6.979 |
| f_b3_high_ghz | 8.452 | 5.506 | 13.28 | 5.776 | 10.81 | 7.84 | 9.009 | 8.783 | 8.256 |
| f_b4_low_ghz | 6.489 | 4.376 | 9.822 | 4.43 | 8.739 | 6.581 | 5.839 | 6.56 | 6.492 |
| f_b4_high_ghz | 7.828 | 5.05 | 12.46 | 5.322 | 10.13 | 7.274 | 8.362 | 8.148 | 7.631 |
| f_b5_low_ghz | 5.974 | 4.022 | 9.083 | 4.05 | 8.118 | 6.111 | 5.336 | 6.027 | 5.998 |
| f_b5_high_ghz | 7.249 | 4.665 | 11.6 | 4.886 | 9.454 | 6.78 | 7.705 | 7.53 | 7.094 |
| f_b6_low_ghz | 5.543 | 3.714 | 8.477 | 3.737 | 7.584 | 5.684 | 4.941 | 5.59 | 5.57 |
| f_b6_high_ghz | 6.73 | 4.309 | 10.85 | 4.51 | 8.842 | 6.31 | 7.143 | 6.988 | 6.593 |
| f_b7_low_ghz | 5.104 | 3.409 | 7.84 | 3.42 | 7.038 | 5.262 | 4.521 | 5.139 | 5.143 |
| f_b7_high_ghz | 6.224 | 3.972 | 10.08 | 4.138 | 8.236 | 5.861 | 6.573 | 6.449 | 6.114 |
| f_b8_low_ghz | 4.837 | 3.196 | 7.54 | 3.232 | 6.719 | 4.965 | 4.317 | 4.888 | 4.845 |
| f_b8_high_ghz | 5.831 | 3.682 | 9.579 | 3.878 | 7.79 | 5.481 | 6.194 | 6.07 | 5.69 |
| f_b9_low_ghz | 4.454 | 2.935 | 6.977 | 2.961 | 6.232 | 4.598 | 3.957 | 4.496 | 4.47 |
| f_b9_high_ghz | 5.385 | 3.39 | 8.901 | 3.559 | 7.249 | 5.088 | 5.7 | 5.599 | 5.267 |
| f_b10_low_ghz | 4.144 | 2.722 | 6.52 | 2.743 | 5.828 | 4.288 | 3.674 | 4.181 | 4.162 |
| f_b10_high_ghz | 5.015 | 3.146 | 8.332 | 3.3 | 6.787 | 4.747 | 5.301 | 5.212 | 4.909 |
| f_b11_low_ghz | 3.815 | 2.499 | 6.025 | 2.515 | 5.398 | 3.966 | 3.37 | 3.845 | 3.838 |
| f_b11_high_ghz | 4.629 | 2.895 | 7.725 | 3.029 | 6.301 | 4.397 | 4.876 | 4.803 | 4.539 |
| f_b12_low_ghz | 3.59 | 2.343 | 5.701 | 2.358 | 5.104 | 3.733 | 3.171 | 3.619 | 3.61 |
| f_b12_high_ghz | 4.351 | 2.71 | 7.301 | 2.838 | 5.952 | 4.137 | 4.584 | 4.516 | 4.264 |
| f_b13_low_ghz | 3.307 | 2.152 | 5.272 | 2.164 | 4.728 | 3.453 | 2.912 | 3.331 | 3.329 |
| f_b13_high_ghz | 4.015 | 2.493 | 6.769 | 2.607 | 5.524 | 3.832 | 4.218 | 4.163 | 3.941 |
| f_b14_low_ghz | 3.081 | 1.999 | 4.93 | 2.01 | 4.423 | 3.222 | 2.709 | 3.102 | 3.102 |
| f_b14_high_ghz | 3.744 | 2.318 | 6.338 | 2.422 | 5.174 | 3.578 | 3.929 | 3.88 | 3.676 |
| f_b15_low_ghz | 2.841 | 1.837 | 4.563 | 1.847 | 4.097 | 2.979 | 2.492 | 2.859 | 2.861 |
| f_b15_high_ghz | 3.457 | 2.132 | 5.878 | 2.228 | 4.8 | 3.312 | 3.619 | 3.579 | 3.396 |
| cpu_landing_s | 12.83 | 10.78 | 32.43 | 18.43 | 26.08 | 15.51 | 17.63 | 20.28 | 9.175 |
| band_6g4 | 5 | 0 | 12 | 1 | 10 | 5 | 5 | 6 | 5 |
| vctrl_6g4_v | 0.286 | 0.3027 | 0.3341 | 0.3784 | 0.3696 | 0.3102 | 0.3478 | 0.3841 | 0.3063 |
| kvco_6g4_ghz_per_v | 2.944 | 2.263 | 3.581 | 2.822 | 2.791 | 1.779 | 5.357 | 3.332 | 2.666 |
| kvco_6g4_frac_per_v | 0.46 | 0.3535 | 0.5596 | 0.4409 | 0.4362 | 0.2779 | 0.837 | 0.5207 | 0.4165 |
| band_5g6 | 7 | 2 | 14 | 2 | 12 | 7 | 7 | 8 | 7 |
| vctrl_5g6_v | 0.332 | 0.3604 | 0.3519 | 0.27 | 0.3658 | 0.3581 | 0.3822 | 0.3928 | 0.3479 |
| kvco_5g6_ghz_per_v | 2.694 | 2.283 | 3.192 | 2.423 | 2.462 | 1.685 | 4.828 | 2.861 | 2.539 |
| kvco_5g6_frac_per_v | 0.4811 | 0.4077 | 0.57 | 0.4327 | 0.4397 | 0.3008 | 0.8622 | 0.5108 | 0.4534 |
| band_4g8 | 9 | 4 | 15 | 4 | 14 | 9 | 9 | 10 | 9 |
| vctrl_4g8_v | 0.3023 | 0.3876 | 0.2235 | 0.2976 | 0.337 | 0.3043 | 0.3621 | 0.3926 | 0.3262 |
| kvco_4g8_ghz_per_v | 2.182 | 2.009 | 3.103 | 1.948 | 2.111 | 1.302 | 4.03 | 2.494 | 2.015 |
| kvco_4g8_frac_per_v | 0.4545 | 0.4186 | 0.6464 | 0.4058 | 0.4399 | 0.2713 | 0.8395 | 0.5196 | 0.4199 |
| power_mw | 3.965 | 2.736 | 5.856 | 2.849 | 4.383 | 3.212 | 4.603 | 4.112 | 3.978 |
| cpu_s | 75.92 | 61.61 | 134.9 | 102.9 | 108.7 | 70.9 | 102.8 | 112.9 | 51.87 |
| run | exit 0, 76 s, c5689fa | exit 0, 62 s, c5689fa | exit 0, 135 s, a2ad6ab | exit 0, 103 s, aa3d272 | exit 0, 109 s, 9821471 | exit 0, 71 s, 9821471 | exit 0, 103 s, 6f3dc63 | exit 0, 113 s, c5689fa | exit 0, 52 s, c5689fa |

- tt_cold: a copy with the 3 ps step cap below 0 C.

### vco, resistor-footer cell

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt_cold | tt_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| cpu_ends_s | 52.07 | 51.82 | 129.3 | 52.14 | 80.33 | 64.75 | 91.64 | 88.36 | 46.96 |
| f_min_ghz | 2.773 | 1.853 | 4.333 | 1.773 | 4.101 | 3.105 | 2.312 | 2.729 | 2.866 |
| f_max_ghz | 10.52 | 7.032 | 16.06 | 7.322 | 13.25 | 9.92 | 11.46 | 10.89 | 10.29 |
| band_overlap_pct | 14.49 | 7.443 | 23.01 | 13.73 | 9.771 | 2.849 | 41.78 | 19.22 | 10.51 |
| f_b0_low_ghz | 8.592 | 6.082 | 12.32 | 5.961 | 11.38 | 9.027 | 7.524 | 8.55 | 8.722 |
| f_b0_high_ghz | 10.52 | 7.032 | 16.06 | 7.322 | 13.25 | 9.92 | 11.46 | 10.89 | 10.29 |
| f_b1_low_ghz | 7.979 | 5.652 | 11.48 | 5.475 | 10.7 | 8.527 | 6.887 | 7.906 | 8.152 |
| f_b1_high_ghz | 9.876 | 6.6 | 15.15 | 6.802 | 12.55 | 9.432 | 10.67 | 10.2 | 9.709 |
| f_b2_low_ghz | 7.381 | 5.195 | 10.71 | 5.026 | 9.992 | 7.915 | 6.354 | 7.308 | 7.549 |
| f_b2_high_ghz | 9.145 | 6.072 | 14.18 | 6.238 | 11.74 | 8.77 | 9.862 | 9.436 | 9.009 |
| f_b3_low_ghz | 6.799 | 4.781 | 9.909 | 4.591 | 9.296 | 7.355 | 5.801 | 6.715 | 6.988 |
| f_b3_high_ghz | 8.491 | 5.623 | 13.23 | 5.738 | 10.99 | 8.181 | 9.114 | 8.742 | 8.398 |
| f_b4_low_ghz | 6.336 | 4.406 | 9.343 | 4.257 | 8.734 | 6.836 | 5.427 | 6.269 | 6.492 |
| f_b4_high_ghz | 7.853 | 5.148 | 12.41 | 5.28 | 10.28 | 7.573 | 8.447 | 8.101 | 7.752 |
| f_b5_low_ghz | 5.836 | 4.055 | 8.64 | 3.892 | 8.121 | 6.36 | 4.958 | 5.761 | 6.005 |
| f_b5_high_ghz | 7.283 | 4.764 | 11.56 | 4.852 | 9.615 | 7.078 | 7.793 | 7.494 | 7.219 |
| f_b6_low_ghz | 5.415 | 3.747 | 8.062 | 3.592 | 7.589 | 5.92 | 4.591 | 5.343 | 5.579 |
| f_b6_high_ghz | 6.762 | 4.403 | 10.81 | 4.478 | 8.996 | 6.589 | 7.227 | 6.955 | 6.711 |
| f_b7_low_ghz | 4.988 | 3.442 | 7.453 | 3.288 | 7.048 | 5.494 | 4.2 | 4.912 | 5.155 |
| f_b7_high_ghz | 6.259 | 4.063 | 10.06 | 4.112 | 8.39 | 6.133 | 6.659 | 6.424 | 6.234 |
| f_b8_low_ghz | 4.719 | 3.215 | 7.165 | 3.103 | 6.712 | 5.155 | 4.009 | 4.668 | 4.842 |
| f_b8_high_ghz | 5.845 | 3.75 | 9.533 | 3.844 | 7.91 | 5.704 | 6.252 | 6.03 | 5.776 |
| f_b9_low_ghz | 4.347 | 2.955 | 6.629 | 2.842 | 6.23 | 4.78 | 3.674 | 4.293 | 4.47 |
| f_b9_high_ghz | 5.402 | 3.456 | 8.863 | 3.529 | 7.368 | 5.303 | 5.758 | 5.565 | 5.354 |
| f_b10_low_ghz | 4.045 | 2.741 | 6.195 | 2.634 | 5.828 | 4.46 | 3.411 | 3.993 | 4.163 |
| f_b10_high_ghz | 5.033 | 3.209 | 8.299 | 3.273 | 6.901 | 4.95 | 5.356 | 5.181 | 4.992 |
| f_b11_low_ghz | 3.724 | 2.519 | 5.723 | 2.414 | 5.401 | 4.128 | 3.127 | 3.672 | 3.842 |
| f_b11_high_ghz | 4.648 | 2.955 | 7.698 | 3.004 | 6.413 | 4.59 | 4.93 | 4.776 | 4.62 |
| f_b12_low_ghz | 3.505 | 2.361 | 5.415 | 2.264 | 5.106 | 3.885 | 2.943 | 3.455 | 3.613 |
| f_b12_high_ghz | 4.367 | 2.765 | 7.273 | 2.815 | 6.056 | 4.316 | 4.633 | 4.49 | 4.338 |
| f_b13_low_ghz | 3.229 | 2.169 | 5.007 | 2.078 | 4.731 | 3.596 | 2.702 | 3.18 | 3.333 |
| f_b13_high_ghz | 4.032 | 2.545 | 6.747 | 2.586 | 5.625 | 4.001 | 4.266 | 4.14 | 4.012 |
| f_b14_low_ghz | 3.008 | 2.016 | 4.682 | 1.93 | 4.427 | 3.357 | 2.513 | 2.962 | 3.107 |
| f_b14_high_ghz | 3.761 | 2.366 | 6.318 | 2.403 | 5.269 | 3.738 | 3.974 | 3.859 | 3.744 |
| f_b15_low_ghz | 2.773 | 1.853 | 4.333 | 1.773 | 4.101 | 3.105 | 2.312 | 2.729 | 2.866 |
| f_b15_high_ghz | 3.473 | 2.178 | 5.861 | 2.21 | 4.89 | 3.462 | 3.662 | 3.561 | 3.46 |
| cpu_landing_s | 9.57 | 21.36 | 33.98 | 15.2 | 26.51 | 14.17 | 26.5 | 24.7 | 11.18 |
| band_6g4 | 5 | 0 | 12 | 0 | 10 | 6 | 5 | 5 | 5 |
| vctrl_6g4_v | 0.3117 | 0.2833 | 0.3769 | 0.2608 | 0.3485 | 0.41 | 0.3745 | 0.2952 | 0.2909 |
| kvco_6g4_ghz_per_v | 3.384 | 2.41 | 4.333 | 3.234 | 3.07 | 1.945 | 6.683 | 3.838 | 2.853 |
| kvco_6g4_frac_per_v | 0.5287 | 0.3766 | 0.677 | 0.5053 | 0.4797 | 0.3039 | 1.044 | 0.5996 | 0.4459 |
| band_5g6 | 7 | 2 | 14 | 2 | 12 | 8 | 7 | 7 | 7 |
| vctrl_5g6_v | 0.3499 | 0.3296 | 0.391 | 0.3255 | 0.3444 | 0.4441 | 0.4018 | 0.334 | 0.3269 |
| kvco_5g6_ghz_per_v | 3.134 | 2.428 | 3.855 | 2.646 | 2.704 | 1.544 | 5.952 | 3.373 | 2.702 |
| kvco_5g6_frac_per_v | 0.5596 | 0.4336 | 0.6884 | 0.4724 | 0.4829 | 0.2757 | 1.063 | 0.6023 | 0.4826 |
| band_4g8 | 9 | 4 | 15 | 4 | 14 | 10 | 9 | 9 | 9 |
| vctrl_4g8_v | 0.3282 | 0.3551 | 0.2797 | 0.3505 | 0.3171 | 0.4027 | 0.3873 | 0.308 | 0.3117 |
| kvco_4g8_ghz_per_v | 2.529 | 2.104 | 3.394 | 2.311 | 2.305 | 1.437 | 4.99 | 2.813 | 2.161 |
| kvco_4g8_frac_per_v | 0.5269 | 0.4383 | 0.707 | 0.4815 | 0.4802 | 0.2994 | 1.04 | 0.5861 | 0.4502 |
| power_mw | 3.945 | 2.789 | 5.729 | 2.689 | 4.407 | 3.435 | 4.55 | 3.916 | 4.07 |
| step_max_pct | 8.424 | 8.886 | 7.996 | 9.064 | 7.84 | 8.033 | 8.833 | 8.588 | 8.305 |
| fine_range_min_pct | 22.4 | 15.63 | 30.39 | 22.83 | 16.41 | 9.889 | 52.36 | 27.42 | 17.95 |
| fine_less_step_pct | 13.97 | 6.747 | 22.4 | 13.77 | 8.574 | 1.856 | 43.53 | 18.83 | 9.645 |
| step_to_fine_ratio | 0.3761 | 0.5684 | 0.2631 | 0.3969 | 0.4776 | 0.8123 | 0.1687 | 0.3132 | 0.4627 |
| f_cold_ghz | 6.611 | 6.626 | 6.35 | 6.626 | 6.305 | 6.42 | 6.341 | 6.611 | 6.611 |
| f_hot_ghz | 6.584 | 6.522 | 6.25 | 6.522 | 6.345 | 6.262 | 6.434 | 6.584 | 6.584 |
| drift_pct | -0.3994 | -1.571 | -1.577 | -1.571 | 0.63 | -2.47 | 1.473 | -0.3994 | -0.3994 |
| cpu_s | 71.08 | 87.67 | 180.2 | 80.38 | 117.3 | 92.15 | 135.3 | 129.4 | 71.18 |
| run | exit 0, 71 s, 7c76137 | exit 0, 88 s, 7c76137+ | exit 0, 181 s, 7c76137+ | exit 0, 81 s, 7c76137 | exit 0, 118 s, 7c76137 | exit 0, 93 s, 7c76137 | exit 0, 136 s, 7c76137 | exit 0, 130 s, 7c76137+ | exit 0, 72 s, 7c76137+ |

- tt_cold: a copy with the 3 ps step cap below 0 C.

### bias

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt_cold | tt_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| i_cp_ua | 7.604 | 6.069 | 9.956 | 5.937 | 9.129 | 9.008 | 6.674 | 7.544 | 7.716 |
| i_div_ua | 20.1 | 16.01 | 26.36 | 15.69 | 24.1 | 23.66 | 17.69 | 19.96 | 20.38 |
| i_dn_c5_ua | 30.42 | 24.05 | 39.96 | 24.03 | 36.25 | 35.32 | 26.75 | 30.41 | 30.6 |
| vmid_v | 0.3419 | 0.3116 | 0.3675 | 0.3299 | 0.3165 | 0.3087 | 0.37 | 0.3492 | 0.3318 |
| vmid_err_mv | -8.083 | -20.87 | 0.0254 | -2.608 | -16.02 | -23.79 | 2.491 | -0.7871 | -18.16 |
| icp_r_v | 0.2708 | 0.2569 | 0.2845 | 0.2567 | 0.2581 | 0.2515 | 0.2857 | 0.2707 | 0.2724 |
| startup_ns | 59.69 | 41.53 | 10.81 | 137.9 | 16.65 | 27.9 | 78.89 | 21.29 | 23.68 |
| power_mw | 0.09473 | 0.07459 | 0.1289 | 0.05433 | 0.1203 | 0.08979 | 0.1016 | 0.08397 | 0.1104 |
| power_off_uw | 0.04992 | 0.2996 | 0.01867 | 0.00152 | 0.6637 | 0.2985 | 0.00533 | 0.01481 | 0.5031 |
| run | exit 0, 4 s, c5689fa | exit 0, 5 s, c5689fa | exit 0, 8 s, 7c76137 | exit 0, 8 s, aa3d272 | exit 0, 4 s, 9821471 | exit 0, 5 s, 9821471 | exit 0, 4 s, 6f3dc63 | exit 0, 12 s, c5689fa | exit 0, 4 s, c5689fa |


### pfd

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt_cold | tt_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| up_ps_p0 | 37.7 | 55.3 | 26.9 | 46.3 | 34.8 | 47.4 | 30.6 | 34.6 | 41.2 |
| dn_ps_p0 | 39.7 | 57.7 | 28.7 | 48.3 | 36.9 | 49.8 | 32.3 | 36.4 | 43.4 |
| slip_p0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| up_ps_p10 | 46.4 | 63.4 | 36 | 55.2 | 43.3 | 55.6 | 39.6 | 43.5 | 49.6 |
| dn_ps_p10 | 38.1 | 55.4 | 27.6 | 46.8 | 35 | 47.6 | 31.2 | 35.1 | 41.4 |
| slip_p10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| up_ps_m10 | 37.2 | 54.2 | 26.5 | 45.8 | 34.1 | 46.5 | 30.3 | 34.2 | 40.4 |
| dn_ps_m10 | 49.3 | 66.7 | 38.4 | 57.8 | 46.3 | 59 | 42.1 | 46.1 | 52.8 |
| slip_m10 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| up_ps_p30 | 66.3 | 83.2 | 56 | 75.1 | 63.2 | 75.5 | 59.6 | 63.5 | 69.5 |
| dn_ps_p30 | 38.6 | 55.5 | 28.1 | 47.3 | 35.6 | 47.8 | 31.7 | 35.6 | 41.8 |
| slip_p30 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| up_ps_m30 | 37.8 | 55.5 | 26.8 | 46.7 | 34.5 | 47.3 | 30.7 | 34.7 | 41.1 |
| dn_ps_m30 | 69.8 | 87.9 | 58.6 | 78.7 | 66.7 | 79.7 | 62.4 | 66.5 | 73.3 |
| slip_m30 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| up_ps_p60 | 96.3 | 113.2 | 86 | 105.1 | 93.2 | 105.5 | 89.6 | 93.5 | 99.5 |
| dn_ps_p60 | 38.7 | 55.8 | 28.1 | 47.4 | 35.7 | 48 | 31.7 | 35.7 | 42 |
| slip_p60 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 0 |
| up_ps_m60 | 37.9 | 55.9 | 26.8 | 47 | 34.6 | 47.6 | 30.7 | 34.8 | 41.3 |
| dn_ps_m60 | 99.9 | 118.2 | 88.6 | 108.9 | 96.8 | 109.9 | 92.5 | 96.6 | 103.5 |
| slip_m60 | 0 | 0 | 1 | 0 | 1 | 1 | 0 | 0 | 0 |
| up_ps_p80 | 116.3 | 133.2 | 106 | 125.1 | 113.2 | 125.5 | 109.6 | 113.5 | 119.5 |
| dn_ps_p80 | 38.7 | 55.8 | 28.1 | 47.4 | 35.7 | 48.1 | 31.7 | 35.6 | 42 |
| slip_p80 | 0 | 0 | 1 | 0 | 1 | 1 | 0 | 0 | 0 |
| up_ps_m80 | 38 | 56 | 26.9 | 47 | 34.7 | 47.6 | 30.8 | 34.8 | 41.4 |
| dn_ps_m80 | 120 | 138.3 | 108.6 | 128.9 | 116.8 | 130 | 112.5 | 116.6 | 123.5 |
| slip_m80 | 0 | 0 | 1 | 0 | 1 | 1 | 0 | 0 | 0 |
| up_ps_p100 | 136.3 | 153.2 | 126 | 145.1 | 133.2 | 145.5 | 129.6 | 133.5 | 139.5 |
| dn_ps_p100 | 38.7 | 55.8 | 28.1 | 47.4 | 35.7 | 48.1 | 31.7 | 35.6 | 42 |
| slip_p100 | 1 | 0 | 1 | 0 | 1 | 1 | 0 | 1 | 1 |
| up_ps_m100 | 38 | 56.1 | 26.9 | 47.1 | 34.7 | 47.7 | 30.8 | 34.8 | 41.4 |
| dn_ps_m100 | 140 | 158.4 | 128.7 | 149 | 136.8 | 150 | 132.5 | 136.6 | 143.6 |
| slip_m100 | 1 | 0 | 1 | 0 | 1 | 1 | 0 | 1 | 1 |
| up_ps_p120 | 156.3 | 173.2 | 146 | 165.1 | 153.2 | 165.5 | 149.6 | 153.5 | 159.5 |
| dn_ps_p120 | 38.7 | 55.8 | 28.1 | 47.4 | 35.7 | 48.2 | 31.7 | 35.6 | 42 |
| slip_p120 | 1 | 0 | 1 | 0 | 1 | 1 | 1 | 1 | 1 |
| up_ps_m120 | 38 | 56.1 | 26.9 | 47.1 | 34.7 | 47.7 | 30.8 | 34.9 | 41.4 |
| dn_ps_m120 | 160 | 178.4 | 148.7 | 169 | 156.8 | 170 | 152.5 | 156.6 | 163.6 |
| slip_m120 | 1 | 0 | 1 | 0 | 1 | 1 | 1 | 1 | 1 |
| up_ps_p150 | 186.3 | 203.2 | 176 | 195.1 | 183.2 | 195.5 | 179.6 | 183.5 | 189.5 |
| dn_ps_p150 | 38.7 | 55.9 | 28.1 | 47.4 | 35.7 | 48.2 | 31.7 | 35.6 | 42 |
| slip_p150 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| up_ps_m150 | 38.1 | 56.2 | 26.9 | 47.1 | 34.7 | 47.8 | 30.8 | 34.9 | 41.5 |
| dn_ps_m150 | 190 | 208.4 | 178.7 | 199 | 186.8 | 200 | 182.6 | 186.6 | 193.6 |
| slip_m150 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| up_ps_p300 | 336.3 | 353.2 | 326 | 345.1 | 333.2 | 345.5 | 329.6 | 333.5 | 339.4 |
| dn_ps_p300 | 38.7 | 55.8 | 28.1 | 47.3 | 35.7 | 48.2 | 31.7 | 35.6 | 42 |
| slip_p300 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| up_ps_m300 | 38.1 | 56.3 | 26.9 | 47.2 | 34.7 | 47.8 | 30.9 | 34.9 | 41.5 |
| dn_ps_m300 | 340.1 | 358.5 | 328.7 | 349.1 | 336.8 | 350.1 | 332.6 | 336.7 | 343.6 |
| slip_m300 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| up_ps_p1000 | 1036 | 1053 | 1026 | 1045 | 1033 | 1045 | 1030 | 1034 | 1039 |
| dn_ps_p1000 | 38.7 | 55.8 | 28.1 | 47.3 | 35.7 | 48.2 | 31.7 | 35.6 | 42 |
| slip_p1000 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| up_ps_m1000 | 38.2 | 56.4 | 27 | 47.4 | 34.8 | 47.9 | 30.9 | 35 | 41.5 |
| dn_ps_m1000 | 1040 | 1059 | 1029 | 1049 | 1037 | 1050 | 1033 | 1037 | 1044 |
| slip_m1000 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| min_pulse_ps | 37.7 | 55.3 | 26.9 | 46.3 | 34.8 | 47.4 | 30.6 | 34.6 | 41.2 |
| wrong_sign_count | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| power_mw | 0.0023 | 0.0026 | 0.002 | 0.0017 | 0.0024 | 0.002 | 0.0029 | 0.0019 | 0.0031 |
| clear_ref_up_ps | 66.5 | 83.3 | 56.1 | 75.3 | 63.3 | 75.6 | 59.8 | 63.7 | 69.6 |
| clear_ref_dn_ps | 38.6 | 55.5 | 28.1 | 47.2 | 35.6 | 47.8 | 31.7 | 35.6 | 41.8 |
| clear_fb_up_ps | 38.8 | 56.5 | 27.5 | 48.5 | 34.6 | 47.9 | 31.6 | 35.8 | 41.5 |
| clear_fb_dn_ps | 71.2 | 89.2 | 59.5 | 80.8 | 67 | 80.6 | 63.6 | 67.9 | 73.9 |
| clear_held_v | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 | 0.001 |
| clear_width_error_ps | 1.4 | 1.3 | 1 | 2.1 | 0.3 | 0.9 | 1.2 | 1.4 | 0.6 |
| run | exit 0, 102 s, c5689fa | exit 0, 117 s, c5689fa | exit 0, 108 s, 7c76137 | exit 0, 155 s, aa3d272 | exit 0, 109 s, 9821471 | exit 0, 129 s, 9821471 | exit 0, 96 s, 6f3dc63 | exit 0, 127 s, c5689fa | exit 0, 114 s, c5689fa |


### chargepump

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt_cold | tt_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| mismatch_pct_c0 | 0.4001 | 1.33 | 0.3861 | 0.2139 | 1.416 | 1.038 | 0.2949 | 0.2882 | 1.499 |
| mismatch_at_v_c0 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 |
| compliance_up_low_pct_c0 | -12.35 | -14.42 | -11.1 | -8.884 | -14.83 | -18.04 | -8.694 | -9.758 | -15.44 |
| compliance_up_high_pct_c0 | 2.038 | 1.896 | 2.134 | 1.066 | 2.264 | 1.899 | 2.191 | 1.545 | 2.57 |
| compliance_dn_low_pct_c0 | -12.71 | -15.25 | -11.47 | -9.092 | -15.84 | -18.76 | -8.961 | -10.03 | -16.47 |
| compliance_dn_high_pct_c0 | 1.927 | 2.078 | 2.12 | 1.065 | 2.487 | 1.98 | 2.184 | 1.588 | 2.769 |
| idle_error_mv_c0 | 1.394 | 1.982 | 1.46 | 1.028 | 2.241 | 1.668 | 1.387 | 1.244 | 2.375 |
| icp_ua_c0 | 15.3 | 12.25 | 20 | 12.1 | 18.59 | 18.06 | 13.38 | 15.26 | 15.57 |
| icp_vs_nominal_pct_c0 | 2.014 | 3.159 | 1.574 | 1.854 | 4.345 | 1.396 | 1.919 | 1.752 | 3.778 |
| mismatch_pct_c1 | 0.3962 | 1.143 | 0.3999 | 0.2193 | 1.229 | 0.8987 | 0.3052 | 0.2989 | 1.306 |
| mismatch_at_v_c1 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 |
| compliance_up_low_pct_c1 | -13.26 | -15.45 | -12.02 | -9.55 | -15.91 | -19.65 | -9.182 | -10.51 | -16.54 |
| compliance_up_high_pct_c1 | 1.99 | 1.813 | 2.066 | 1.009 | 2.175 | 1.842 | 2.108 | 1.528 | 2.483 |
| compliance_dn_low_pct_c1 | -13.62 | -16.18 | -12.4 | -9.761 | -16.8 | -20.29 | -9.467 | -10.8 | -17.46 |
| compliance_dn_high_pct_c1 | 1.849 | 1.959 | 2.048 | 1.013 | 2.341 | 1.913 | 2.108 | 1.524 | 2.621 |
| idle_error_mv_c1 | 1.321 | 1.696 | 1.408 | 0.9686 | 1.952 | 1.444 | 1.342 | 1.19 | 2.084 |
| icp_ua_c1 | 18.34 | 14.64 | 23.98 | 14.5 | 22.16 | 21.58 | 16.04 | 18.3 | 18.59 |
| icp_vs_nominal_pct_c1 | 1.866 | 2.728 | 1.482 | 1.747 | 3.69 | 0.9538 | 1.858 | 1.656 | 3.256 |
| mismatch_pct_c2 | 0.3914 | 1.004 | 0.408 | 0.2224 | 1.09 | 0.7929 | 0.3132 | 0.305 | 1.161 |
| mismatch_at_v_c2 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 |
| compliance_up_low_pct_c2 | -14.11 | -16.4 | -12.89 | -10.2 | -16.91 | -21.13 | -9.659 | -11.24 | -17.55 |
| compliance_up_high_pct_c2 | 1.842 | 1.759 | 2.017 | 0.9656 | 2.113 | 1.794 | 2.068 | 1.483 | 2.424 |
| compliance_dn_low_pct_c2 | -14.47 | -17.06 | -13.28 | -10.41 | -17.71 | -21.7 | -9.949 | -11.53 | -18.38 |
| compliance_dn_high_pct_c2 | 1.793 | 1.878 | 1.998 | 0.971 | 2.239 | 1.878 | 2.052 | 1.473 | 2.517 |
| idle_error_mv_c2 | 1.259 | 1.48 | 1.362 | 0.9162 | 1.733 | 1.27 | 1.303 | 1.141 | 1.865 |
| icp_ua_c2 | 21.36 | 17.02 | 27.95 | 16.9 | 25.73 | 25.08 | 18.71 | 21.33 | 21.6 |
| icp_vs_nominal_pct_c2 | 1.738 | 2.39 | 1.395 | 1.658 | 3.191 | 0.5803 | 1.803 | 1.575 | 2.855 |
| mismatch_pct_c3 | 0.3869 | 0.8949 | 0.4142 | 0.2241 | 0.9819 | 0.7067 | 0.321 | 0.3085 | 1.051 |
| mismatch_at_v_c3 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 |
| compliance_up_low_pct_c3 | -14.94 | -17.32 | -13.74 | -10.84 | -17.86 | -22.51 | -10.12 | -11.95 | -18.51 |
| compliance_up_high_pct_c3 | 1.805 | 1.714 | 1.937 | 0.9233 | 2.063 | 1.745 | 2.026 | 1.444 | 2.378 |
| compliance_dn_low_pct_c3 | -15.29 | -17.91 | -14.14 | -11.06 | -18.6 | -23.03 | -10.42 | -12.25 | -19.28 |
| compliance_dn_high_pct_c3 | 1.754 | 1.819 | 1.954 | 0.9408 | 2.166 | 1.868 | 2.007 | 1.439 | 2.442 |
| idle_error_mv_c3 | 1.205 | 1.309 | 1.322 | 0.8696 | 1.56 | 1.127 | 1.268 | 1.099 | 1.692 |
| icp_ua_c3 | 24.39 | 19.4 | 31.92 | 19.3 | 29.29 | 28.57 | 21.37 | 24.36 | 24.61 |
| icp_vs_nominal_pct_c3 | 1.618 | 2.109 | 1.32 | 1.571 | 2.789 | 0.2457 | 1.753 | 1.494 | 2.529 |
| mismatch_pct_c4 | 0.3828 | 0.8053 | 0.4189 | 0.2227 | 0.8939 | 0.6348 | 0.3271 | 0.3132 | 0.9596 |
| mismatch_at_v_c4 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 |
| compliance_up_low_pct_c4 | -15.75 | -18.2 | -14.58 | -11.48 | -18.78 | -23.82 | -10.58 | -12.66 | -19.43 |
| compliance_up_high_pct_c4 | 1.779 | 1.673 | 1.881 | 0.9063 | 2.026 | 1.694 | 1.992 | 1.314 | 2.338 |
| compliance_dn_low_pct_c4 | -16.1 | -18.74 | -14.99 | -11.71 | -19.46 | -24.3 | -10.89 | -12.97 | -20.14 |
| compliance_dn_high_pct_c4 | 1.718 | 1.776 | 1.921 | 0.9168 | 2.111 | 1.876 | 1.969 | 1.405 | 2.386 |
| idle_error_mv_c4 | 1.157 | 1.167 | 1.285 | 0.8271 | 1.416 | 1.008 | 1.237 | 1.06 | 1.55 |
| icp_ua_c4 | 27.41 | 21.77 | 35.88 | 21.69 | 32.85 | 32.04 | 24.03 | 27.38 | 27.61 |
| icp_vs_nominal_pct_c4 | 1.514 | 1.864 | 1.244 | 1.487 | 2.45 | -0.06865 | 1.703 | 1.421 | 2.252 |
| mismatch_pct_c5 | 0.3762 | 0.7324 | 0.4224 | 0.2243 | 0.8194 | 0.5735 | 0.3327 | 0.3148 | 0.8836 |
| mismatch_at_v_c5 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 |
| compliance_up_low_pct_c5 | -16.55 | -19.06 | -15.41 | -12.14 | -19.69 | -25.07 | -11.05 | -13.38 | -20.33 |
| compliance_up_high_pct_c5 | 1.757 | 1.632 | 1.852 | 0.8774 | 1.984 | 1.672 | 1.93 | 1.296 | 2.304 |
| compliance_dn_low_pct_c5 | -16.9 | -19.56 | -15.82 | -12.36 | -20.32 | -25.51 | -11.36 | -13.69 | -21 |
| compliance_dn_high_pct_c5 | 1.692 | 1.746 | 1.893 | 0.8991 | 2.071 | 1.9 | 1.938 | 1.384 | 2.343 |
| idle_error_mv_c5 | 1.114 | 1.047 | 1.252 | 0.7884 | 1.296 | 0.9055 | 1.208 | 1.024 | 1.43 |
| icp_ua_c5 | 30.42 | 24.14 | 39.84 | 24.08 | 36.39 | 35.49 | 26.69 | 30.4 | 30.6 |
| icp_vs_nominal_pct_c5 | 1.413 | 1.646 | 1.172 | 1.407 | 2.155 | -0.3723 | 1.658 | 1.345 | 2.009 |
| mismatch_pct_c6 | 0.3706 | 0.6686 | 0.4232 | 0.222 | 0.7568 | 0.5204 | 0.3369 | 0.3144 | 0.82 |
| mismatch_at_v_c6 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 |
| compliance_up_low_pct_c6 | -17.35 | -19.91 | -16.25 | -12.81 | -20.57 | -26.27 | -11.52 | -14.1 | -21.21 |
| compliance_up_high_pct_c6 | 1.739 | 1.592 | 1.825 | 0.8574 | 1.953 | 1.646 | 1.934 | 1.283 | 2.269 |
| compliance_dn_low_pct_c6 | -17.7 | -20.37 | -16.66 | -13.03 | -21.16 | -26.68 | -11.84 | -14.41 | -21.83 |
| compliance_dn_high_pct_c6 | 1.671 | 1.724 | 1.87 | 0.8842 | 2.043 | 1.94 | 1.91 | 1.36 | 2.313 |
| idle_error_mv_c6 | 1.074 | 0.9436 | 1.222 | 0.7526 | 1.191 | 0.8158 | 1.182 | 0.9917 | 1.327 |
| icp_ua_c6 | 33.43 | 26.5 | 43.79 | 26.47 | 39.93 | 38.92 | 29.34 | 33.42 | 33.59 |
| icp_vs_nominal_pct_c6 | 1.314 | 1.445 | 1.1 | 1.329 | 1.891 | -0.6742 | 1.613 | 1.278 | 1.789 |
| mismatch_pct_c7 | 0.3659 | 0.6136 | 0.4225 | 0.2196 | 0.7026 | 0.4739 | 0.3424 | 0.3148 | 0.7645 |
| mismatch_at_v_c7 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 |
| compliance_up_low_pct_c7 | -18.15 | -20.74 | -17.08 | -13.48 | -21.44 | -27.44 | -12 | -14.83 | -22.08 |
| compliance_up_high_pct_c7 | 1.725 | 1.547 | 1.812 | 0.7508 | 1.916 | 1.601 | 1.857 | 1.266 | 2.235 |
| compliance_dn_low_pct_c7 | -18.49 | -21.17 | -17.49 | -13.7 | -22 | -27.8 | -12.32 | -15.14 | -22.66 |
| compliance_dn_high_pct_c7 | 1.655 | 1.711 | 1.852 | 0.8773 | 2.023 | 1.995 | 1.886 | 1.343 | 2.294 |
| idle_error_mv_c7 | 1.038 | 0.8528 | 1.193 | 0.7192 | 1.1 | -0.7467 | 1.157 | 0.9615 | 1.237 |
| icp_ua_c7 | 36.44 | 28.86 | 47.74 | 28.86 | 43.45 | 42.33 | 31.99 | 36.43 | 36.57 |
| icp_vs_nominal_pct_c7 | 1.218 | 1.255 | 1.03 | 1.246 | 1.648 | -0.9805 | 1.569 | 1.208 | 1.586 |
| mismatch_pct_c8 | 0.3594 | 0.5646 | 0.4211 | 0.2164 | 0.6532 | -0.5363 | 0.3447 | 0.3143 | 0.7158 |
| mismatch_at_v_c8 | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.515 | 0.15 | 0.15 | 0.15 |
| compliance_up_low_pct_c8 | -18.94 | -21.57 | -17.91 | -14.17 | -22.31 | -28.55 | -12.48 | -15.57 | -22.93 |
| compliance_up_high_pct_c8 | 1.711 | 1.509 | 1.789 | 0.7483 | 1.876 | 1.566 | 1.831 | 1.192 | 2.197 |
| compliance_dn_low_pct_c8 | -19.28 | -21.97 | -18.32 | -14.38 | -22.83 | -28.88 | -12.81 | -15.88 | -23.48 |
| compliance_dn_high_pct_c8 | 1.643 | 1.705 | 1.836 | 0.8675 | 2.011 | 2.066 | 1.863 | 1.332 | 2.281 |
| idle_error_mv_c8 | 1.005 | 0.7721 | 1.167 | 0.6879 | 1.019 | -1.049 | 1.134 | 0.9333 | 1.157 |
| icp_ua_c8 | 39.44 | 31.21 | 51.68 | 31.24 | 46.97 | 45.71 | 34.65 | 39.44 | 39.54 |
| icp_vs_nominal_pct_c8 | 1.122 | 1.073 | 0.9589 | 1.168 | 1.421 | -1.297 | 1.525 | 1.133 | 1.394 |
| mismatch_pct_c9 | 0.3533 | 0.5211 | 0.4193 | -0.2816 | 0.6102 | -0.7511 | 0.3487 | 0.3123 | 0.671 |
| mismatch_at_v_c9 | 0.15 | 0.15 | 0.15 | 0.515 | 0.15 | 0.515 | 0.15 | 0.15 | 0.15 |
| compliance_up_low_pct_c9 | -19.73 | -22.38 | -18.74 | -14.87 | -23.15 | -29.61 | -12.97 | -16.31 | -23.76 |
| compliance_up_high_pct_c9 | 1.699 | 1.481 | 1.776 | 0.815 | 1.837 | 1.577 | 1.804 | 1.229 | 2.156 |
| compliance_dn_low_pct_c9 | -20.06 | -22.76 | -19.15 | -15.08 | -23.65 | -29.92 | -13.31 | -16.62 | -24.29 |
| compliance_dn_high_pct_c9 | 1.633 | 1.705 | 1.823 | 0.8605 | 2.008 | 2.154 | 1.843 | 1.316 | 2.276 |
| idle_error_mv_c9 | 0.9742 | 0.6996 | 1.143 | 0.6588 | 0.9462 | -1.419 | 1.113 | 0.9069 | 1.086 |
| icp_ua_c9 | 42.43 | 33.55 | 55.61 | 33.61 | 50.48 | 49.06 | 37.29 | 42.45 | 42.51 |
| icp_vs_nominal_pct_c9 | 1.027 | 0.8963 | 0.8886 | 1.09 | 1.206 | -1.627 | 1.482 | 1.067 | 1.211 |
| mismatch_pct_c10 | 0.3465 | 0.4811 | 0.4166 | -0.3313 | 0.5714 | -1.03 | 0.3518 | 0.3095 | 0.6318 |
| mismatch_at_v_c10 | 0.15 | 0.15 | 0.15 | 0.515 | 0.15 | 0.515 | 0.15 | 0.15 | 0.15 |
| compliance_up_low_pct_c10 | -20.52 | -23.19 | -19.57 | -15.57 | -23.99 | -30.64 | -13.47 | -17.06 | -24.59 |
| compliance_up_high_pct_c10 | 1.685 | 1.451 | 1.77 | 0.6754 | 1.793 | 1.626 | 1.781 | 1.151 | 2.11 |
| compliance_dn_low_pct_c10 | -20.84 | -23.53 | -19.98 | -15.79 | -24.46 | -30.92 | -13.81 | -17.36 | -25.08 |
| compliance_dn_high_pct_c10 | 1.629 | 1.711 | 1.812 | 0.8501 | 2.01 | 2.26 | 1.828 | 1.306 | 2.277 |
| idle_error_mv_c10 | 0.9453 | 0.6337 | 1.12 | 0.6312 | 0.8803 | -1.912 | 1.093 | 0.8818 | 1.022 |
| icp_ua_c10 | 45.42 | 35.88 | 59.55 | 35.99 | 53.97 | 52.38 | 39.94 | 45.45 | 45.46 |
| icp_vs_nominal_pct_c10 | 0.9318 | 0.7223 | 0.8178 | 1.018 | 0.9991 | -1.975 | 1.437 | 0.9972 | 1.033 |
| mismatch_pct_c11 | 0.3402 | 0.4464 | 0.4138 | -0.3817 | 0.5356 | -1.45 | 0.3525 | -0.3232 | 0.5965 |
| mismatch_at_v_c11 | 0.15 | 0.15 | 0.15 | 0.515 | 0.15 | 0.515 | 0.15 | 0.55 | 0.15 |
| compliance_up_low_pct_c11 | -21.3 | -23.99 | -20.4 | -16.29 | -24.83 | -31.61 | -13.98 | -17.81 | -25.38 |
| compliance_up_high_pct_c11 | 1.673 | 1.402 | 1.636 | 0.7165 | 1.758 | 1.683 | 1.767 | 1.132 | 2.077 |
| compliance_dn_low_pct_c11 | -21.62 | -24.3 | -20.8 | -16.49 | -25.26 | -31.88 | -14.32 | -18.11 | -25.87 |
| compliance_dn_high_pct_c11 | 1.626 | 1.723 | 1.803 | 0.8527 | 2.019 | 2.386 | 1.812 | 1.303 | 2.284 |
| idle_error_mv_c11 | 0.9184 | 0.5735 | 1.098 | 0.6052 | 0.8202 | -2.673 | 1.074 | 0.8586 | 0.9626 |
| icp_ua_c11 | 48.4 | 38.21 | 63.47 | 38.35 | 57.45 | 55.66 | 42.59 | 48.44 | 48.41 |
| icp_vs_nominal_pct_c11 | 0.8362 | 0.5495 | 0.7466 | 0.934 | 0.7973 | -2.346 | 1.395 | 0.9215 | 0.859 |
| mismatch_pct_c12 | 0.3324 | 0.4132 | 0.4101 | -0.4369 | 0.5034 | -2.297 | 0.3555 | -0.3721 | 0.5634 |
| mismatch_at_v_c12 | 0.15 | 0.15 | 0.15 | 0.515 | 0.15 | 0.515 | 0.15 | 0.55 | 0.15 |
| compliance_up_low_pct_c12 | -22.08 | -24.77 | -21.22 | -17.01 | -25.64 | -32.54 | -14.49 | -18.55 | -26.18 |
| compliance_up_high_pct_c12 | 1.659 | 1.367 | 1.613 | 0.7115 | 1.734 | 1.75 | 1.752 | 1.209 | 2.025 |
| compliance_dn_low_pct_c12 | -22.39 | -25.07 | -21.62 | -17.21 | -26.05 | -32.79 | -14.83 | -18.86 | -26.64 |
| compliance_dn_high_pct_c12 | 1.627 | 1.741 | 1.798 | 0.8509 | 2.034 | 2.535 | 1.795 | 1.297 | 2.298 |
| idle_error_mv_c12 | 0.893 | -0.6995 | 1.078 | 0.5807 | 0.765 | -4.25 | 1.056 | 0.8362 | 0.9087 |
| icp_ua_c12 | 51.38 | 40.53 | 67.39 | 40.72 | 60.92 | 58.9 | 45.23 | 51.43 | 51.35 |
| icp_vs_nominal_pct_c12 | 0.7388 | 0.3753 | 0.6742 | 0.854 | 0.598 | -2.744 | 1.355 | 0.8494 | 0.6861 |
| mismatch_pct_c13 | 0.3257 | -0.4323 | 0.4051 | -0.3219 | 0.473 | -4.2 | 0.3567 | -0.4251 | 0.533 |
| mismatch_at_v_c13 | 0.15 | 0.515 | 0.15 | 0.5 | 0.15 | 0.515 | 0.15 | 0.55 | 0.15 |
| compliance_up_low_pct_c13 | -22.85 | -25.55 | -22.03 | -17.73 | -26.45 | -33.42 | -15.01 | -19.3 | -26.98 |
| compliance_up_high_pct_c13 | 1.642 | 1.33 | 1.626 | 0.7057 | 1.707 | 1.825 | 1.739 | 1.202 | 1.985 |
| compliance_dn_low_pct_c13 | -23.16 | -25.82 | -22.43 | -17.93 | -26.83 | -33.65 | -15.35 | -19.61 | -27.41 |
| compliance_dn_high_pct_c13 | 1.63 | 1.764 | 1.793 | 0.8508 | 2.055 | 2.707 | 1.781 | 1.293 | 2.317 |
| idle_error_mv_c13 | 0.8691 | -0.8771 | 1.058 | 0.5573 | 0.7142 | -7.938 | 1.038 | 0.8153 | 0.8591 |
| icp_ua_c13 | 54.35 | 42.84 | 71.3 | 43.08 | 64.38 | 62.09 | 47.87 | 54.42 | 54.28 |
| icp_vs_nominal_pct_c13 | 0.6407 | 0.1998 | 0.6014 | 0.7735 | 0.4004 | -3.172 | 1.313 | 0.7771 | 0.5138 |
| mismatch_pct_c14 | 0.3186 | -0.55 | 0.3999 | -0.3637 | 0.4454 | -7.209 | 0.3567 | 0.2954 | 0.505 |
| mismatch_at_v_c14 | 0.15 | 0.515 | 0.15 | 0.5 | 0.15 | 0.515 | 0.15 | 0.15 | 0.15 |
| compliance_up_low_pct_c14 | -23.62 | -26.31 | -22.84 | -18.46 | -27.24 | -34.18 | -15.54 | -20.07 | -27.76 |
| compliance_up_high_pct_c14 | 1.625 | 1.293 | 1.603 | 0.7817 | 1.679 | 2.01 | 1.727 | 1.246 | 1.986 |
| compliance_dn_low_pct_c14 | -23.92 | -26.56 | -23.23 | -18.65 | -27.6 | -34.47 | -15.88 | -20.35 | -28.16 |
| compliance_dn_high_pct_c14 | 1.637 | 1.793 | 1.798 | 0.8536 | 2.083 | 2.903 | 1.772 | 1.291 | 2.344 |
| idle_error_mv_c14 | 0.8464 | -1.074 | 1.04 | 0.535 | -0.7147 | -14.29 | 1.022 | 0.7953 | 0.8129 |
| icp_ua_c14 | 57.31 | 45.13 | 75.2 | 45.44 | 67.82 | 65.23 | 50.51 | 57.4 | 57.19 |
| icp_vs_nominal_pct_c14 | 0.5404 | 0.02088 | 0.5211 | 0.6916 | 0.2021 | -3.633 | 1.268 | 0.7035 | 0.3402 |
| mismatch_pct_c15 | 0.3113 | -0.6834 | 0.395 | -0.3996 | -0.526 | -10.62 | 0.3582 | 0.2917 | 0.4791 |
| mismatch_at_v_c15 | 0.15 | 0.515 | 0.15 | 0.5 | 0.515 | 0.515 | 0.15 | 0.15 | 0.15 |
| compliance_up_low_pct_c15 | -24.38 | -27.05 | -23.65 | -19.2 | -28.01 | -34.96 | -16.07 | -20.81 | -28.51 |
| compliance_up_high_pct_c15 | 1.605 | 1.302 | 1.793 | 0.7217 | 1.649 | 2.105 | 1.717 | 1.243 | 1.995 |
| compliance_dn_low_pct_c15 | -24.68 | -27.29 | -24.04 | -19.38 | -28.35 | -35.24 | -16.41 | -21.1 | -28.9 |
| compliance_dn_high_pct_c15 | 1.646 | 1.829 | 1.791 | 0.8498 | 2.117 | 3.125 | 1.758 | 1.291 | 2.376 |
| idle_error_mv_c15 | 0.8249 | -1.299 | 1.023 | 0.5138 | -0.9054 | -22.24 | 1.006 | 0.7764 | -0.7898 |
| icp_ua_c15 | 60.26 | 47.42 | 79.11 | 47.79 | 71.25 | 68.31 | 53.15 | 60.38 | 60.1 |
| icp_vs_nominal_pct_c15 | 0.4379 | -0.1624 | 0.452 | 0.6153 | 0.00207 | -4.132 | 1.229 | 0.6289 | 0.1642 |
| mismatch_worst_pct | 0.4001 | 1.33 | 0.4232 | -0.4369 | 1.416 | -10.62 | 0.3582 | -0.4251 | 1.499 |
| mismatch_worst_code | 0 | 0 | 6 | 12 | 0 | 15 | 15 | 13 | 0 |
| mismatch_worst_v | 0.15 | 0.15 | 0.15 | 0.515 | 0.15 | 0.515 | 0.15 | 0.55 | 0.15 |
| compliance_up_low_pct | -24.38 | -27.05 | -23.65 | -19.2 | -28.01 | -34.96 | -16.07 | -20.81 | -28.51 |
| compliance_up_high_pct | 2.038 | 1.896 | 2.134 | 1.066 | 2.264 | 2.105 | 2.191 | 1.545 | 2.57 |
| compliance_dn_low_pct | -24.68 | -27.29 | -24.04 | -19.38 | -28.35 | -35.24 | -16.41 | -21.1 | -28.9 |
| compliance_dn_high_pct | 1.927 | 2.078 | 2.12 | 1.065 | 2.487 | 3.125 | 2.184 | 1.588 | 2.769 |
| idle_error_worst_mv | 1.394 | 1.982 | 1.46 | 1.028 | 2.241 | -22.24 | 1.387 | 1.244 | 2.375 |
| idle_error_worst_code | 0 | 0 | 0 | 0 | 0 | 15 | 0 | 0 | 0 |
| idle_error_worst_v | 0.15 | 0.15 | 0.15 | 0.15 | 0.15 | 0.515 | 0.15 | 0.15 | 0.15 |
| i_hold_leak_na | 0.6333 | 10.05 | 0.589 | 0.384 | 15.51 | 22.4 | 0.5886 | 0.4612 | 12.85 |
| power_mw | 0.06972 | 0.05329 | 0.09505 | 0.05129 | 0.08042 | 0.07785 | 0.0641 | 0.06865 | 0.07147 |
| offset_ps_c3_v150 | -3.805 | -5.745 | -2.895 | -3.931 | -3.334 | -5.476 | -1.895 | -3.701 | -3.614 |
| offset_ps_c3_v250 | -4.559 | -7.637 | -3.694 | -5.422 | -4.979 | -6.576 | -2.99 | -4.808 | -5.097 |
| offset_ps_c3_v350 | -4.916 | -8.671 | -3.641 | -6.05 | -4.998 | -7.258 | -3.125 | -4.684 | -5.732 |
| offset_ps_c3_v450 | -4.824 | -9.12 | -3.28 | -6.081 | -4.862 | -7.379 | -3.756 | -4.109 | -5.974 |
| offset_ps_c3_v550 | -4.691 |  |  |  |  |  |  | -4.05 | -6.458 |
| offset_ps_c0_v350 | -4.893 | -8.589 | -3.597 | -6.161 | -5 | -7.345 | -2.78 | -4.947 | -5.554 |
| offset_ps_c15_v350 | -4.971 | -8.429 | -3.637 | -5.873 | -4.879 | -6.135 | -3.43 | -4.521 | -5.772 |
| offset_worst_ps | -4.971 | -9.822 | -3.694 | -6.365 | -5.51 | -7.379 | -3.756 | -4.947 | -6.458 |
| icp_up_landing_ua | 23.86 | 19.21 | 31.81 | 19.36 | 29.47 | 28.31 | 21.36 | 24.47 | 24.43 |
| icp_dn_landing_ua | 23.84 | 19.14 | 31.8 | 19.36 | 29.4 | 28.24 | 21.36 | 24.46 | 24.34 |
| icp_landing_nominal_ua | 24 | 19 | 31.5 | 19 | 28.5 | 28.5 | 21 | 24 | 24 |
| release_fc_mid | -0.003447 | -0.007179 | -0.007507 | -0.00611 | 0.005223 | -0.002264 | -0.03014 | -0.003221 | -0.001053 |
| release_fc_low | -0.002087 | -0.008411 | -0.01686 | -0.04165 | 0.003307 | -0.002106 | -0.004881 | -0.0009993 | -0.001194 |
| release_fc_high | -0.001027 | -0.006966 | 0.0005157 | -0.006934 | 0.006949 | -0.000615 | -0.002943 | -0.003062 | 0.000296 |
| preset_vctrl_v_from0 | 0.3419 | 0.3113 | 0.3676 | 0.3298 | 0.3165 | 0.3087 | 0.37 | 0.3492 | 0.3318 |
| preset_vctrl_ns_from0 | 33.9 | 55.8 | 19.1 | 49.9 | 24.2 | 35.1 | 31.3 | 31.5 | 36.2 |
| preset_vc1_v_from0 | 0.3419 | 0.3112 | 0.3676 | 0.3297 | 0.3165 | 0.3087 | 0.37 | 0.3492 | 0.3318 |
| preset_vc1_ns_from0 | 36.7 | 60.4 | 20.6 | 54.1 | 26.3 | 38.1 | 33.6 | 34.1 | 39.2 |
| preset_vmid_v_from0 | 0.3419 | 0.3114 | 0.3676 | 0.3298 | 0.3165 | 0.3087 | 0.37 | 0.3492 | 0.3318 |
| preset_vctrl_v_fromvdd | 0.3419 | 0.3122 | 0.3676 | 0.3301 | 0.3165 | 0.3087 | 0.37 | 0.3492 | 0.3318 |
| preset_vctrl_ns_fromvdd | 37.4 | 63.9 | 20.1 | 55.5 | 26.8 | 40.5 | 33.3 | 34 | 40.5 |
| preset_vc1_v_fromvdd | 0.3419 | 0.3124 | 0.3676 | 0.3302 | 0.3165 | 0.3087 | 0.37 | 0.3493 | 0.3318 |
| preset_vc1_ns_fromvdd | 40.1 | 68.6 | 21.7 | 59.8 | 28.8 | 43.5 | 35.6 | 36.6 | 43.5 |
| preset_vmid_v_fromvdd | 0.3419 | 0.3121 | 0.3676 | 0.3301 | 0.3165 | 0.3087 | 0.37 | 0.3492 | 0.3318 |
| cpu_s | 197.2 | 236.5 | 263.3 | 216.7 | 212.9 | 191.6 | 192.7 | 208.4 | 200.2 |
| offset_ps_c3_v515 |  | -9.822 |  | -6.365 | -5.51 | -7.132 |  |  |  |
| offset_ps_c3_v585 |  |  | -2.443 |  |  |  | -3.729 |  |  |
| run | exit 0, 198 s, c5689fa | exit 0, 237 s, a2ad6ab | exit 0, 264 s, 7c76137+ | exit 0, 217 s, c5689fa | exit 0, 213 s, 9821471 | exit 0, 192 s, 9821471 | exit 0, 193 s, c5689fa | exit 0, 209 s, c5689fa | exit 0, 201 s, c5689fa |


### calpath

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt_cold | tt_hot | tt merged |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| div2_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| div2_f_ghz | 3.201 | 3.201 | 3.201 | 3.2 | 3.201 | 3.201 | 3.201 | 3.201 | 3.201 | 3.201 |
| mux_cal_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| power_cal_mw | 0.009951 | 0.009449 | 0.01117 | 0.008286 | 0.009922 | 0.008386 | 0.01248 | 0.009503 | 0.0109 | 0.009951 |
| vp_cin_ff | 0.2338 | 0.1957 | 0.2882 | 0.1986 | 0.2691 | 0.1958 | 0.2787 | 0.2339 | 0.2352 | 0.2338 |
| vn_cin_ff | 0.2338 | 0.1958 | 0.2817 | 0.1986 | 0.2691 | 0.1958 | 0.2839 | 0.2336 | 0.2352 | 0.2338 |
| vpvn_cin_diff_ff | -4.261e-06 | -0.0001497 | 0.004748 | -2.323e-05 | -3.018e-06 | -6.731e-05 | -0.005203 | 0.0001764 | -8.642e-06 | -4.261e-06 |
| vpvn_skew_ps | -0.0001832 | -0.0007527 | -5.686e-05 | -0.0004831 | 2.358e-05 | -0.001156 | -5.366e-05 | -0.0001002 | -0.0001212 | -0.0001832 |
| vp_rise_ps | 26.03 | 39.7 | 17.3 | 31.86 | 23.9 | 39.69 | 17.28 | 23.26 | 28.89 | 26.03 |
| mux_itap_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| run_itap_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| power_mw | 0.00444 | 0.007866 | 0.005136 | 0.003498 | 0.01152 | 0.007601 | 0.005453 | 0.004176 | 0.01122 | 0.00444 |
| vpvn_cin_diff_off_ff | -1.53e-06 | -2.59e-05 | 7.024e-06 | -8.773e-06 | 6.337e-07 | -1.453e-05 | 5.432e-06 | 1.415e-06 | -1.818e-06 | -1.53e-06 |
| vpvn_skew_off_ps | -0.05045 | -0.1177 | -0.02567 | -0.06779 | -0.04291 | -0.1176 | -0.02568 | -0.03861 | -0.0607 | -0.05045 |
| div2_stopped | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| power_off_uw | 0.557 | 4.597 | 0.3379 | 0.3225 | 7.674 | 4.528 | 0.4213 | 0.3288 | 7.283 | 0.557 |
| div2_low_ok | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| f_max_ghz | 16 | 12 | 20 | 12 | 18 | 12 | 20 | 18 | 16 | 16 |
| f_max_capped | 0 | 0 | 1 | 0 | 0 | 0 | 1 | 0 | 0 | 0 |
| cpu_s | 147.7 | 172.4 | 174.5 | 125.6 | 211.7 | 158.5 | 138.7 | 131.2 | 178.6 | 161 |
| run | exit 0, 148 s, c5689fa | exit 0, 173 s, a2ad6ab | exit 0, 175 s, 7c76137 | exit 0, 126 s, 0e348e2+ | exit 0, 212 s, 9821471 | exit 0, 159 s, 9821471 | exit 0, 139 s, 6f3dc63 | exit 0, 131 s, c5689fa | exit 0, 179 s, c5689fa | exit 0, 161 s, bf222d7 |


### divider

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt_cold | tt_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ratio_m6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| ratio_m7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| ratio_m8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 | 8 |
| ratio_m6_3g2 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 | 6 |
| ratio_m7_3g2 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 | 7 |
| fb_delay_ps | 13.79 | 18.57 | 10.51 | 16.6 | 12.97 | 17.11 | 11.23 | 12.92 | 14.41 |
| fb_delay_spread_ps | 0 | 0 | 0 | 0.001 | 0 | 0 | 0 | 0.001 | 0 |
| fb_rise_ps | 5.69 | 8.25 | 4.31 | 5.82 | 6.02 | 7.82 | 4.51 | 4.9 | 6.87 |
| fb_clean | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| restart_cycles | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| power_mw | 0.0042 | 0.0042 | 0.0045 | 0.0037 | 0.0041 | 0.0035 | 0.0054 | 0.0041 | 0.0047 |
| fb_delay_min_ps | 13.79 | 18.57 | 10.51 | 16.6 | 12.97 | 17.11 | 11.23 | 12.92 | 14.41 |
| fb_delay_max_ps | 13.88 | 18.65 | 10.63 | 16.66 | 13.08 | 17.2 | 11.3 | 13.06 | 14.51 |
| cpu_s | 45.8 | 67.1 | 54.1 | 49.2 | 56.4 | 68.2 | 49 | 41.1 | 60 |
| run | exit 0, 46 s, c5689fa | exit 0, 67 s, a2ad6ab | exit 0, 54 s, 7c76137 | exit 0, 50 s, 0e348e2 | exit 0, 57 s, 9821471 | exit 0, 69 s, 9821471 | exit 0, 49 s, 6f3dc63 | exit 0, 41 s, c5689fa | exit 0, 60 s, c5689fa |


### ilfd

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt_cold | tt_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| free_ghz_c2 | 0.6398 | 0.7936 | 0.5358 | 0.2067 | 0.9247 | 0.5525 | 0.634 | 0.3742 | 1.043 |
| free_ghz_c4 | 1.973 | 1.753 | 2.231 | 1.53 | 2.164 | 1.734 | 2.085 | 1.904 | 2.11 |
| free_ghz_c6 | 2.65 | 2.247 | 3.102 | 2.26 | 2.769 | 2.283 | 2.89 | 2.707 | 2.656 |
| free_ghz_c8 | 3.078 | 2.561 | 3.645 | 2.737 | 3.155 | 2.618 | 3.414 | 3.219 | 3.002 |
| free_ghz_c11 | 3.498 | 2.87 | 4.174 | 3.215 | 3.537 | 2.938 | 3.938 | 3.727 | 3.341 |
| free_ghz_c16 | 3.918 | 3.178 | 4.699 | 3.69 | 3.92 | 3.251 | 4.476 | 4.234 | 3.678 |
| free_ghz_c24 | 4.282 | 3.447 | 5.138 | 4.086 | 4.258 | 3.517 | 4.95 | 4.656 | 3.971 |
| free_ghz_c32 | 4.482 | 3.6 | 5.371 | 4.298 | 4.451 | 3.665 | 5.212 | 4.881 | 4.137 |
| free_ghz_c63 | 4.8 | 3.851 | 5.725 | 4.624 | 4.771 | 3.904 | 5.622 | 5.224 | 4.412 |
| lock_lo_code | 5 | 5 | 5 | 6 | 4 | 5 | 5 | 5 | 4 |
| lock_hi_code | 19 | 45 | 13 | 23 | 18 | 39 | 16 | 17 | 22 |
| lock_mid_code | 12 | 25 | 9 | 14 | 11 | 22 | 10 | 11 | 13 |
| lock_edges_inside | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lock_lo_code_5p6 | 5 | 5 | 5 | 6 | 4 | 5 | 5 | 5 | 4 |
| lock_hi_code_5p6 | 14 | 24 | 11 | 17 | 13 | 21 | 13 | 13 | 15 |
| lock_mid_code_5p6 | 9 | 14 | 8 | 11 | 8 | 13 | 9 | 9 | 9 |
| lock_edges_inside_5p6 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lock_lo_code_4p8 | 4 | 4 | 4 | 5 | 4 | 5 | 4 | 5 | 4 |
| lock_hi_code_4p8 | 11 | 15 | 9 | 14 | 10 | 14 | 11 | 11 | 11 |
| lock_mid_code_4p8 | 7 | 9 | 6 | 9 | 7 | 9 | 7 | 8 | 7 |
| lock_edges_inside_4p8 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| lock_edges_inside_all | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| free_mid_ghz | 3.602 | 3.471 | 3.849 | 3.533 | 3.537 | 3.465 | 3.787 | 3.727 | 3.499 |
| lock_range_lo_pct | -22.5 | -10.5 | -34.5 | -24 | -21 | -12 | -36 | -28.5 | -18 |
| lock_range_hi_pct | 48 | 48 | 48 | 48 | 48 | 48 | 48 | 48 | 48 |
| lock_range_capped | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| power_mw | 0.8278 | 0.747 | 1.046 | 0.6409 | 0.8919 | 0.9568 | 0.8076 | 0.8081 | 0.8544 |
| swing_v | 0.4265 | 0.4678 | 0.409 | 0.453 | 0.3612 | 0.4587 | 0.4084 | 0.4314 | 0.4085 |
| centre_period_error_pct | 0.0003 | 0.0003 | 0.0002 | 0.0003 | 0.0003 | 0.0003 | 0.0002 | 0.0003 | 0.0003 |
| centre_phase_drift_pct | 0.0003 | 0.0003 | 0.0002 | 0.0005 | 0.0003 | 0.0003 | 0.0002 | 0.0003 | 0.0003 |
| centre_quad_error_deg | 0.0004 | 0.001 | -0 | 0.0011 | 0.0002 | 0.0002 | 0.0007 | 0.0005 | 0.0003 |
| cpu_s | 395 | 471 | 647 | 391 | 427 | 450 | 628 | 471 | 416 |
| run | exit 0, 397 s, c5689fa | exit 0, 473 s, a2ad6ab | exit 0, 650 s, bf222d7+ | exit 0, 393 s, 6f3dc63 | exit 0, 429 s, 9821471 | exit 0, 452 s, 6f3dc63 | exit 0, 631 s, c5689fa | exit 0, 473 s, c5689fa | exit 0, 418 s, c5689fa |

- ss_cold: a copy with the divider deck retried with a 10 GOhm shunt.
- tt_cold: a copy with the divider deck retried at 1 ps, then at 1 ps with a 10 GOhm shunt.

### outbuf

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high | tt_cold | tt_hot |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| step_ps | 1.25 | 1.25 | 1.25 | 1.25 | 1.25 | 1.25 | 1.25 | 1.25 | 1.25 |
| duty_pct_3g2 | 50 | 50.03 | 50.02 | 50.05 | 49.97 | 49.95 | 50.1 | 50.01 | 49.99 |
| power_mw_3g2 | 0.1377 | 0.1252 | 0.1654 | 0.1063 | 0.1538 | 0.1243 | 0.1652 | 0.1309 | 0.1565 |
| duty_pct_2g4 | 50 | 50.03 | 50.01 | 50.04 | 49.97 | 49.96 | 50.07 | 50 | 50 |
| power_mw_2g4 | 0.1057 | 0.0966 | 0.1284 | 0.0814 | 0.1211 | 0.0973 | 0.1261 | 0.1003 | 0.1219 |
| delay_rise_ps | 21.71 | 29.55 | 16.54 | 25.06 | 20.45 | 26.35 | 18.15 | 20.02 | 23.6 |
| delay_fall_ps | 21.71 | 29.67 | 16.61 | 25.26 | 20.35 | 26.2 | 18.49 | 20.04 | 23.58 |
| cin_ff | 1.32 | 1.198 | 1.529 | 1.214 | 1.521 | 1.236 | 1.543 | 1.33 | 1.32 |
| in_low | 0.1018 | 0.1058 | 0.098 | 0.1033 | 0.1028 | 0.1082 | 0.0981 | 0.1009 | 0.1033 |
| in_high | 0.6466 | 0.6426 | 0.6505 | 0.6465 | 0.6481 | 0.6397 | 0.6507 | 0.6481 | 0.6449 |
| in_rise_ps | 22.18 | 36.17 | 13.44 | 28.81 | 16.14 | 25.34 | 19 | 19.89 | 24.61 |
| in_fall_ps | 18.79 | 31.68 | 11.09 | 28.34 | 14.87 | 22.06 | 15.68 | 17.6 | 20.03 |
| cpu_s | 4 | 8 | 6 | 4 | 8 | 5 | 3 | 4 | 6 |
| run | exit 0, 5 s, c5689fa | exit 0, 8 s, a2ad6ab | exit 0, 7 s, 7c76137 | exit 0, 4 s, 0e348e2+ | exit 0, 8 s, 9821471 | exit 0, 6 s, 9821471 | exit 0, 4 s, 6f3dc63+ | exit 0, 5 s, c5689fa | exit 0, 6 s, c5689fa |


## Runs after the last mends

With the step cap and the divider retry committed (1c27dc0, main merged at f586945), the vco testbench
was run again at tt, ss and ff on the resistor-footer cell. Every figure equals the run at 7c76137
except `hold_room_pct`, which the merged main added to the testbench (tt 98, ss 82 and ff 136 CPU s).
At tt_cold the committed testbench gives the same figures as the copy (2.73 to 10.89 GHz, overlap
19.2 %, 6.4 GHz at 0.2952 V). These runs are kept in `build/crossings_final`.
The ilfd testbench, committed with both mends, was run again at ss_cold (516 CPU s) and tt_cold
(524 CPU s), and every figure equals the copy's run in the ilfd table above.
The pump at ss_rc_low was run again with the resistor-footer cell's landing (0.4100 V, 215 CPU s). Its
range figures are unchanged (−10.6 % at code 15 and 0.515 V, −35.2 % at 0.15 V), and up and down agree
within 0.2 % at the new landing (28.92 and 28.86 µA). The pump at the other crossings keeps the previous
cell's landing, since its run at ff_rc_high was stopped unfinished for time and the others were not run.
