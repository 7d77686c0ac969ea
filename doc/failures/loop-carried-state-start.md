# Drive-top run failed at its first time point from a carried state

## Symptom

With the vctrl trim started from the tuning row at tt, the second trim run stopped at once with
"Timestep too small; initial timepoint: trouble with node clk_q", and its retry at half the step
stopped the same way. The bench started from the probe's vctrl had run the same chain through.

## Cause

Each trim run starts from the previous run's end state, with every node of the loop top held while
the operating point is found. The top-level outputs (clk_i, clk_q and the others) are not part of that
state. At the end of the first run several buffer nodes were in mid-edge, and Newton's first
operating point put clk_q where the first time step could not follow. Which runs meet this depends on
the phase at which the previous run ends, so it is a matter of luck which vctrl sequence hits it.

## Fix

A run that fails at its initial time point is run again at the same step with `noopiter`, so the
operating point is found by gmin stepping. A copy of the failing deck ran through that way at 2 ps,
as it did with the buffer nodes left out of the held state.

## Run

The trim chain of `benches/loop/run.py` at tt from the tuning row's first guess, and copies of the
failing deck at 2 and 1 ps with `noopiter` and without the buffer nodes (outside CI).
