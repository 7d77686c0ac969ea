# The controller missed the reference period at the slow corner

**Symptom.** The first run of `flow/run.sh` ended with setup slack −38.7 ps at the slow Liberty corner
(−176 ps after global routing). The worst path ran from an edge-search register through two ripple
chains of full-adder cells (the window count `fb_count - window_base` and the next probe) into `dac`,
2.5 ns at 0.63 V and 100 °C with the 5 % derate. The fb counter's 10-bit increment met its 740 ps
period with 19 ps to spare after repair.

**Cause.** The platform's `ADDER_MAP_FILE` makes synthesis extract every adder as a chain of `FAx1`
and `HAxp5` cells, one full-adder delay a bit, and the flow's repair can only resize them. abc never
sees the carry logic, so it cannot restructure it for delay.

**Fix.** `flow/config.mk` sets `ADDER_MAP_FILE` empty, so the adders reach abc's speed script as plain
logic. Setup slack at the slow corner after global routing rose from −176 ps to +226 ps, for about 200
more cells, and the bench run with the adders left to abc ends at +240 ps (doc/flow.md, Results). The
RTL was not changed.

**Runs.** `flow/run.sh` into build/ at 45 % utilization with the adder map, then at 35 % without it
(the slack after global routing), then bench `flow` at 45 % without it.
