# The bias testbench stopped at ff with the rebuilt pump

**Symptom.** With the pump that makes its own down reference, `python3 benches/bias/run.py --corner ff`
stopped before its first time step: the operating point with en low failed gmin and source stepping,
and the run ended on "timestep too small" at node en. The old pump passed. tt and ss passed.

**Cause.** With en low the pump's reference amplifier has no tail, so its gate node g, the replica's
node x and the down lines' sources are held only by resistors and leakage, which at −40 °C is
femtoamperes. Newton from scratch does not find that state. A 10 GΩ shunt let the operating point
converge but the run still stopped at the en edge (5.02 ns); the old pump with the same shunt and a
20 ps step stopped there too, so the edge itself is marginal at ff.

**Fix.** The testbench runs the deck again with a 1 GΩ shunt on every node when the first run fails.
At ff this gives i_div 26.36 µA against 26.35 µA with the old pump and no shunt, vmid 0.3675 V against
0.3676 V, and 0.019 µW off-state power against 0.005 µW (the shunts' own current). tt and ss need no
retry. 10 GΩ and 100 GΩ shunts failed at the en edge or at the operating point.

**Run.** `python3 benches/bias/run.py --corner ff`; the shunt values by hand on its deck in
build/bias/ff.
