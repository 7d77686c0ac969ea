# Reference lock on a band that cannot reach the target

**Symptom.** In the logic bench's band-gap case (6.4 GHz between band 4 at 6.49 GHz and band 5 at
6.36 GHz, tt-like case values) reference lock was declared on a band that cannot reach the target. The
other bracketing band was never tried, and cal_fail came only from the run's time-out.

**Cause.** The controller counted only rising edges of slip. The PFD sets slip at the end of every pulse
wider than its threshold and clears it only at the end of a narrow one, so a loop pinned at the end of
its range holds slip high and raises it once a beat. With the loop 0.7 % slow the beat took about 140
reference cycles, and a 32-cycle window between two rising edges read an exact count with no slip.

**Fix.** `rouqa_slip_sync` also synchronises the level of slip, and a window is clean only when the level
was low in every cycle and no rising edge arrived.

**Run.** Logic bench (`benches/logic/run.py`) around the real-number model with the controller at
9f14c55; the fix is in 2dd9c42.
