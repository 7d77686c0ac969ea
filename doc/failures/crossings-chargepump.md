# Pump preset run did not start at ss, 0.665 V, −40 °C

**Symptom.** At the ss_cold crossing the chargepump bench stopped in its last deck, the preset of
vctrl and C1 from 0 V, with "Transient op failed, timestep too small" after gmin and source stepping
had failed. The bench exits on that error, so none of its other figures were printed, although every
earlier deck had run.

**Cause.** The preset deck starts from a fresh operating point with only a 1 TΩ shunt. At −40 °C the
switch latches, the idle-node loop and the bias cell's loop make Newton from scratch fragile, which is
the same cause as the DC decks at ff (`chargepump-dc-convergence.md`). The circuit is not at fault.
The same deck with a 10 GΩ shunt on every node runs and presets vctrl and vc1 to vmid in 49.9 and
54.1 ns.

**Fix.** The preset deck is run again with a 10 GΩ shunt on every node when its first attempt fails,
as the bias testbench does for its start-up deck. At tt, ss and ff the first attempt passes, so their
figures do not change (tt before and after in `doc/crossings.md`).
