# Loop settles 25 ps late on the new charge pump, with little pump gain near lock

## Symptom

With the charge pump that trims its up source from an idle-node amplifier, the transistor run at tt
started at +18.3 ps and drifted to +21.5 ps in ten cycles. The pump put −0.02 fC a cycle into the
filter where the ideal pump gives +0.4 fC, so the run read a charge share of −0.02 and a correction
sign of 0. The settling run had put its static offset at −1.2 ps, so the run was aimed 20 ps above it.

## Cause

The pump delivers only a small share of Icp for a picosecond of error near lock. We ran the transistor
bias, PFD, pump and filter at tt with vctrl at 0.2553 V and fb held at fixed offsets from ref, both
through the INVx1-like driver, and read the charge a cycle:

| fb − ref (ps) | −40 | −20 | 0 | +10 | +20 | +30 | +40 | +60 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| charge a cycle (fC) | −0.487 | −0.162 | −0.096 | −0.044 | −0.024 | +0.021 | +0.160 | +0.585 |

From −20 to +20 ps the slope is about 3.6 nA/ps, 15 % of Icp (23.9 uA), against 58 to 88 % beyond
+30 ps. The charge vanishes at +25.4 ps, which is where the loop must settle. The settling run and the
transistor run showed the same curve (−0.024 fC at +19.7 ps and −0.02 fC at +18 to +21 ps). The same
run at ss (vctrl 0.2956 V) and ff (0.3294 V), two cycles an offset, put the zero at +19.5 ps and
+21.6 ps, with 20 % and 18 % of Icp a picosecond from 0 to +20 ps.

The bench had taken the static offset as the mean of e − q/Icp over the last 20 cycles, which assumes
the full Icp a picosecond. With 15 % of that, the settling run was still crawling from −9 ps toward
+25 ps at its end, and the estimate said −1.2 ps.

## Fix

The static offset is now the error at which the cycle charge of the settling run changes sign,
interpolated between the two cycles around the last sign change. A phase step leaves vctrl where it
started, so the charge must change sign while the loop settles. A run whose charge never changes
sign fails. The lock figure takes the magnitude of this offset as well as the errors of both runs,
because the settling run ends long before the loop reaches it. The transistor run is aimed 20 ps from
this offset, toward zero.

The pump cell itself is not changed here. With the static offset read this way, the settling run
at tt gave +26.6 ps, about 1.2 ps above the fixed-offset run, so the lock figure at tt is over its
25 ps limit. A transistor run started 20 ps from the offset lies in the soft zone. In the final runs
its charge share read 0.070 at tt, 0.061 at ss and 0.221 at ff against the 0.3 needed, and the error
closed 8.6, 20 and 15 % of its start distance in ten cycles, so the correction sign is 0 at every
corner although the error moves the right way.

The crossing is read while the error still moves by about a picosecond a cycle, so it is not the
settled value exactly. Against the fixed-offset runs it read 1.2 ps higher at tt (26.6 against
25.4 ps), 1.0 ps lower at ss (18.5 against 19.5 ps) and 2.7 ps lower at ff (18.9 against 21.6 ps). A
fixed-offset run in the bench itself would remove that spread for about 90 CPU seconds a corner.

## Run

`python3 benches/loop/run.py --corner tt` on the cells with the new pump, before and after the fix,
and the final runs at tt, ss and ff after it (outside CI). The fixed-offset runs are copies of its
settling deck with the oscillator replaced by a fixed fb source, at tt, ss and ff.
