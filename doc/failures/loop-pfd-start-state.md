# Closed loop with the transistor PFD ran away from a 150 ps step

## Symptom

With the transistor pfd, chargepump, loopfilter and bias in the behavioural loop at tt, the
phase error grew from 148 ps to over 1 ns in eight reference cycles, and the pump delivered
-222 fC over the first four cycles where +17 fC was expected.

## Cause

The operating point left the dynamic PFD with up and dn both near 0.67 V. The first ref edge
cleared the stale dn, so from then on every fb edge was paired with the following ref edge and
the PFD saw fb leading by 2.35 ns. The same cell has no operating point at all with fb high
(gmin and source stepping both fail once the XSPICE stand-ins are in the deck).

## Fix

The bench starts the counter stand-in with fb low (count 9) and sets `.ic v(up)=0 v(dn)=0`, so the
PFD starts idle. Cycles after the first then show a 30 uA up pulse on each ref edge.

## Run

`python3 benches/loop/behavioural.py --transistors --stop 30e-9` at tt, before and after the fix.
