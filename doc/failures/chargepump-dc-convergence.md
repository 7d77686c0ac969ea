# DC operating points of the pump bench did not converge at ff

**Symptom.** At ff (−40 °C) some code sweeps of the pump bench stopped with "Transient op failed,
timestep too small" after gmin and source stepping failed, in the idle sweeps and again in the up
sweep of code 10 and of one mismatch sample.

**Cause.** Every sweep starts from a fresh operating point, and at −40 °C the cross-coupled switch
latches, the idle-node loop and the bias cell's loop make Newton from scratch fragile.

**Fix.** The DC decks carry a 10 GΩ shunt on every node, each sweep gets a `.nodeset` for the latch
state of its switch pairs, and each up or down sweep starts from the idle solution at its first
point. A deck that still fails is run again with `noopiter`, then with a 1 GΩ shunt. The shunts on
vctrl and vc1 take 2·vctrl/R from the measured current, which the bench adds back.

**Run.** `python3 benches/chargepump/run.py --corner ff` and `--corner ff --mismatch`.
