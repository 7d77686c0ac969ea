# Divider: operating point does not converge

**Symptom.** The first divider testbench stopped before the transient started. ngspice
reported "Transient op failed, timestep too small" after gmin and source stepping had
both failed, and every node came back as NaN.

**Cause.** The TSPC counter holds its state on dynamic nodes. With div_in high at time
zero the first stage of each flop is cut off from its pull-up, and the output stage is
cut off while div_in is low, so several nodes see nothing but off transistors. The
Johnson loop through those nodes has no unique DC solution. `.options rshunt=1e12`
converged in one deck and failed in the next, which differed only in a few source lines.

**Fix.** The divider and calpath testbenches set `.options rshunt=1e10`. That is 70 pA at
0.7 V on each node and a hold time constant of about 10 µs on 1 fF, far longer than a
clock period, so the counter is not disturbed. Any deck that contains the divider (the
loop top as well) needs the same option.

**Run.** `python3 benches/divider/run.py` at tt, first version, with the shunt at 1e12.
