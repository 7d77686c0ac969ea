# Lock figure set by the transistor run's start

## Symptom

The loop testbench read `lock_error_ps` = 13.54, 11.43 and 13.73 ps at tt, ss and ff, each equal to
the transistor run's first error. That run is aimed 20 ps from the static offset, toward zero, so
the figure was about 20 ps minus the offset by construction (aimed at −13.2 ps at tt, it started at
−13.54 ps), and a pump with no offset would have read 20 ps. Three more faults passed the transistor run:

- The run measures the frequency left at release as much as the loop. A VCO that ignores vctrl and
  runs 0.05 % fast moves fb by 1.25 ps a cycle, so from a start of +20 ps it reaches 8.75 ps in nine
  cycles and passed the old 10 % closure.
- Nothing bounded the drift before release except a projected trend of 0.02 % over the window.
- A lost count only set `count_error`, and the lock figure was still printed.

The measurement tests also passed three slips: the cycle charge counted from ref to ref + T, the
charge window opened at the ref edge, and the static offset read at the first sign change. Each of
them only matters when fb leads ref, and every test case had fb lagging where it counted.

## Fix

The lock figure is the larger of the settling run's largest |t(fb) − t(ref)| over its last 20
reference cycles and the static offset. The settling run ends on the slow tail of its undershoot (the
filter zero sits near 1/(2π·R·C1) = 0.7 MHz against a 9.5 MHz loop), so it also prints its residual
from the offset, and it fails when its last 20 cycles do not lie past the crossing of the offset.

The transistor run now guards the figure. The bench fails, and prints no lock figure, when

- fb drifts by more than 0.25 ps a cycle (0.01 %) before release, read from the VCO over the last
  1.5 ns with the pump held,
- the count is lost, or
- an error leaves the span from its start to the settled error by more than 5 ps.

`correction_sign` needs, besides 30 % of the ideal charge over the first four cycles, that the error
closes over the window, less the drift measured before release, at least half of what the linear
model (`loopmodel.phase_step`, R, C1 and C2 from the filter cell, the measured Icp and the local Kvco
at the trimmed vctrl) predicts from the same start.

| Corner, settling run | Static offset (ps) | Settling tail (ps) | Residual at the end (ps) | Lock figure (ps) | Previous figure (ps) |
| --- | --- | --- | --- | --- | --- |
| tt, 120 ns | 6.77 | 2.50 | −8.77 | 6.77 | 13.54 |
| ss, 135 ns | 9.23 | 3.66 | −8.52 | 9.23 | 11.43 |
| ff, 120 ns | 5.60 | 5.32 | −9.00 | 5.60 | 13.73 |
| tt with wire_div 2, 120 ns | 6.77 | 2.50 | −8.77 | 6.77 | 13.54 |

The figure moved because it no longer contains the transistor run's start. It is now the static
offset at every corner, since the tail stays inside it. The offset itself is the pump's (see
`loop-pump-soft-zone.md`). The settling run holds no ILFD or buffer, so the doubled wire reaches the
lock figure only through the transistor run, which must pass its drift, count, band and correction
checks for the figure to be printed.

The transistor runs closed like the linear model from their own starts:

| Corner | Drift before release (ps a cycle) | Start (ps) | End (ps) | Model's end (ps) | Share of the model's closure | Charge share |
| --- | --- | --- | --- | --- | --- | --- |
| tt | +0.116 | −13.53 | +0.02 | −1.15 | 1.01 | 1.16 |
| ss | +0.075 | −11.42 | −1.78 | −2.66 | 1.02 | 0.79 |
| ff | +0.043 | −14.23 | +0.70 | +0.52 | 0.99 | 1.03 |
| tt with wire_div 2 | +0.112 | −13.55 | +0.04 | −1.15 | 1.02 | 1.16 |

## Run

`python3 benches/loop/run.py --corner tt` and `--corner ff` before and after the change, and
`--corner ss` and `--corner tt --wire-div 2` after it, where the previous figures are those of the
last clean-clone CI (outside CI).
