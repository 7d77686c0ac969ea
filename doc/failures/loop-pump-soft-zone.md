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

## Fix in the bench

The static offset is now the error at which the cycle charge of the settling run changes sign,
interpolated between the two cycles around the last sign change. A phase step leaves vctrl where it
started, so the charge must change sign while the loop settles. A run whose charge never changes
sign fails. The lock figure takes the magnitude of this offset as well as the errors of both runs,
because the settling run ends long before the loop reaches it. The transistor run is aimed 20 ps from
this offset, toward zero.

With the static offset read this way and the pump not yet changed, the settling run
at tt gave +26.6 ps, about 1.2 ps above the fixed-offset run, so the lock figure at tt is over its
25 ps limit. A transistor run started 20 ps from the offset lies in the soft zone. In the final runs
its charge share read 0.070 at tt, 0.061 at ss and 0.221 at ff against the 0.3 needed, and the error
closed 8.6, 20 and 15 % of its start distance in ten cycles, so the correction sign is 0 at every
corner although the error moves the right way.

The crossing is read while the error still moves by about a picosecond a cycle, so it is not the
settled value exactly. Against the fixed-offset runs it read 1.2 ps higher at tt (26.6 against
25.4 ps), 1.0 ps lower at ss (18.5 against 19.5 ps) and 2.7 ps lower at ff (18.9 against 21.6 ps). A
fixed-offset run in the bench itself would remove that spread for about 90 CPU seconds a corner.

## Fix in the pump

The idle node had only its wiring and switch capacitance. While one source alone feeds it, during
the one-sided part of each pulse, it swings by Icp times the error over a few femtofarads. In the
tt run at +20 ps it fell from 0.256 V to 0.095 V in each pulse, so the down source's drain went to
0.14 V and that source left saturation. The idle node's charge balance over a cycle then no longer
held the two sources to the charge that the PFD asked for, and most of that charge was lost.

The pump now has 100 fF from the idle node to ground, which holds 30 ps of error to 7 mV. The same
fixed-offset deck, with vctrl held by a source and six cycles an offset, gave:

| Corner, vctrl | charge at 0 ps (fC) | at +20 ps | at +40 ps | gain from 0 to +20 ps | zero crossing |
| --- | --- | --- | --- | --- | --- |
| tt, 0.2553 V | −0.181 | +0.307 | +0.778 | 102 % of Icp | +7.4 ps |
| ss, 0.2956 V | −0.215 | +0.212 | +0.618 | 110 % | +10.1 ps |
| ff, 0.3294 V | −0.199 | +0.453 | +1.090 | 102 % | +6.1 ps |

In a 40-cycle run at tt and +20 ps the amplifier's trim loop with the new capacitor settled in about
60 ns, with a ripple that died away, and left the idle node within 0.3 mV of vctrl. The remaining
offset of 6 to 10 ps has not been traced further. The chargepump bench at tt now reads −4.4 to −5.6 ps
for equal pulses over the control range.

## Run

`python3 benches/loop/run.py --corner tt` on the cells with the new pump, before and after the fix,
and the final runs at tt, ss and ff after it (outside CI). The fixed-offset runs are copies of its
settling deck with the oscillator replaced by a fixed fb source, at tt, ss and ff.

After the pump fix: a deck of the bias cell, PFD and pump with vctrl and the C1 node held by sources
and fb at fixed offsets from ref (six cycles an offset, forty at tt and +20 ps), and
`python3 benches/loop/run.py --corner tt`, ss, ff and `--corner tt --wire-div 2` (outside CI). The
loop runs gave a static offset of 6.77, 9.23 and 5.60 ps, a lock figure of 13.54, 11.43 and 14.23 ps
(13.54 ps with wire_div 2), and a correction sign of 1, with charge shares of 1.16, 0.79 and 1.03 in
the transistor run.
