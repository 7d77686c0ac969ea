# Transistor loop run moved the wrong way after a dump at the pump release

## Symptom

At tt the transistor run started 1.9 ps from zero, headed for the settled error of -21.6 ps, and ran
the other way to +23.9 ps in ten cycles. The pump took -7.0 fC out of the filter in the first cycle,
all of it between the release of hold and the first ref edge, and the correction charge came out at
-2.2 times the ideal.

## Cause

The divider starts in rst from its operating point, where its dynamic nodes leave fb near 0.68 V.
We had also started the PFD's precharge nodes (ra, fa) high to make it idle, so fb high with fa high
discharged bd at once: the PFD took the start for an fb edge. dn stayed high through the hold, and
when hold fell the pump sank its full current for 0.4 ns until the first ref edge reset the PFD.

## Fix

Only bu and bd start high, and the PFD's other nodes come from the operating point, as before. The
hold run also reads up and dn 1 ns before the divider restart. If dn is high there, the transistor
run sends one 300 ps ref pulse at that time, while the pump still holds, which resets the PFD, and
both runs fail if up is high, if fb rises in the last 2.25 ns of the rest, or if the PFD is not idle
when the pump is released.

## Run

`python3 benches/loop/run.py --corner tt` (outside CI), and a copy of its transistor deck saving the
PFD and pump nodes over the first 7.5 ns.

## With the PFD clear

The PFD now has a clear input, and the transistor run holds pfd_clr high with hold and rst until the
divider restart, as the controller does. A start edge from the divider then sets nothing, so the
clearing ref pulse and the hold run's check of up and dn are gone. The run still fails if fb rises
while the divider rests or if the PFD is not idle when the pump is released. At tt the loop figures
came out within 0.04 ps of the run before the change.
