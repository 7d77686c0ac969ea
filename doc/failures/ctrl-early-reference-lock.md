# Reference lock declared while the filter was still settling

**Symptom.** Around the real-number model with tt-like case values, the first clean 32-cycle window
came about 160 ns after the loop closed, with vctrl at 0.265 V and vc1 at 0.318 V. When the pump went
on hold for the edge search the two nodes shared their charge and the VCO moved from 6.357 to 6.529 GHz.
The edge search then found codes 16 to 22 instead of 8 to 21, so the run code sat near the real high
edge.

**Cause.** Slip was counted only on its rising edges (see "Reference lock on a band that cannot reach the
target"), so a steady 0.6 ns phase
error on the filter's slow tail (R·C1 = 231 ns) did not spoil the window, and one window was taken as
lock.

**Fix.** Slip is also read as a level, which keeps a window dirty until the phase error stays under the
slip threshold of about 100 ps, and lock needs four clean windows in a row (128 cycles, about half the
tail's time constant beyond that point). At 100 ps of static error vctrl sits about 8.5 mV from vc1, so
the VCO moves by about 0.4 % on hold, and the extra windows shrink that further. The same rule raises
out_en in the run step. In the stand-in loop the cold start grew from 3.59 to 4.07 µs.

**Run.** Logic bench (`benches/logic/run.py`) around the real-number model with the controller at
9f14c55; the fix is in 2dd9c42.
