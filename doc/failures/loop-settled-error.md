# Transistor run corrected too little against the settling run's mean error

## Symptom

At tt the transistor run moved from +1.6 ps to -1.6 ps in ten cycles. Against the settling run's
settled error, taken as the mean of its last 20 cycles (-18.1 ps), that is 14 % of the offset, with
41 % of the ideal pump charge, where the settling run itself closed 55 % of its offset in its first ten
cycles with 87 %.

## Cause

Two effects. The settling run was still 4 to 7 ps away from its end point at 0.4 µs, on a tail of
100 to 200 ns after its undershoot to -29 ps, so its mean error overstated the offset. A separate
PFD and pump run at the lock vctrl, ref and fb both through the INVx1-like driver and stepped over
fixed offsets, put the zero of the net charge at about -11 ps and gave 67 % of Icp a picosecond
from -30 to -4 ps, 50 % from -4 to +4 ps, and 27 % from +4 to +8 ps. A start between the offset and
zero lands in that soft region, so the loop moves slowly there.

The fitted oscillator first drove fb through 1 kΩ with a 40 ps edge, while ref came through the
inverter. That alone moved the settling run's offset by 3.5 ps against a like driver.

## Fix

The settled error was then taken where the pump's net charge a cycle vanishes, as the mean of
e − q/Icp over the last 20 cycles of the settling run (−13.8 ps at tt), so a slow tail no longer biased
it. That estimate assumes the full Icp a picosecond, and it failed on the next pump (see
`loop-pump-soft-zone.md`), so the bench now reads the error at the last sign change of the cycle
charge instead. fb in the settling run goes through the same driver as ref. The shares of the
correction figure were set from the measured pump gain of that revision (30 % of the ideal charge over
the first four cycles, 10 % of the offset closed in ten cycles), which every failure of the
measurement tests misses by far. A start on the far side of the offset would see the full gain but
would itself exceed the 25 ps of the lock rows at tt, so the run starts on the side of zero.

## Run

`python3 benches/loop/run.py --corner tt` on the cells of the last revision (outside CI), and the PFD
and pump run described above.
