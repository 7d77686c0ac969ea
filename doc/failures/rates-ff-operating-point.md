# Chain without an operating point at ff

**Symptom.** At ff the rates deck stopped before its transient: gmin stepping, source stepping and the
default order all failed ("Transient op failed, timestep too small"), at 2, 1.5 and 1.2 ps, and also
with `noopiter`, with a 1 GΩ shunt on every node instead of 10 GΩ, and with the two rings held off
balance by `.ic`. At tt and ss source stepping alone found it.

**Cause.** The divider. Without it the same deck converged at once by dynamic gmin stepping. At the
operating point both rings sit balanced, so the tap buffer's output, and with it div_in, rests near
its trip point. The TSPC counter's dynamic nodes then have no unique DC solution (failure note "Divider:
operating point does not converge"),
and at −40 °C, where the leakage that the shunts must outweigh is smallest, Newton does not find one.

**Fix.** The deck holds div_in low with `.ic v(div_in)=0` while the operating point is found, at every
corner. The counter is held in rst from the start and sees at least four div_in edges before its
restart, so the held clock level leaves no trace in the count. At ff the operating point then
converges by dynamic gmin stepping.

**Run.** Copies of the chain deck of `python3 benches/rates/run.py --corner ff` with each change, run
for 1 to 2 ns (outside CI).
