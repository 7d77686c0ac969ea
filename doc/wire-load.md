# Margins with the divider's wire loads doubled

Nothing analog is drawn on this kit, so the layout estimate is the divider and its buffers with their
wire load doubled: `wire_div = 2` multiplies the 0.15 fF (tt) of every local net inside the ILFD and
the output buffers, and on the nets between them (ip, in, qp, qn and the ILFD's bias input). The
divider-and-buffer bench runs both settings at every corner, and the loop bench runs the doubled wire
at tt, where the transistor run holds the ILFD, the buffers and the divider. Every figure below is
from the clean-clone CI run at 3a61a36 (`bash .ci/run`, SIGNOFF OPEN, exit 0). Margin is the distance
to the limit, positive when the row is met.

## Divider and buffers

`benches/divbuf/run.py` with and without `--wire-div 2` (schematic, 12 mismatch samples of 15 mV on
every device, replayed VCO tap at 6.4 GHz).

| Corner | Figure | wire_div 1 | Margin | wire_div 2 | Margin | Moved |
| --- | --- | --- | --- | --- | --- | --- |
| tt | Quadrature error, worst sample (°) | 12.48 | −8.48 | 12.07 | −8.07 | +0.41 |
| tt | Duty, lowest sample (%) | 47.55 | +0.55 | 47.59 | +0.59 | +0.05 |
| tt | Duty, highest sample (%) | 51.70 | +1.30 | 51.67 | +1.33 | +0.03 |
| tt | Lock edges without mismatch (code) | 8 to 21 | | 8 to 23 | | high edge +2 |
| tt | Lock range at the centre code (%) | −17.5 / +40 | | −17.5 / +40 | | none |
| ss | Quadrature error, worst sample (°) | 9.69 | −5.69 | 9.58 | −5.58 | +0.12 |
| ss | Duty, lowest sample (%) | 47.71 | +0.71 | 47.72 | +0.72 | +0.01 |
| ss | Duty, highest sample (%) | 51.67 | +1.33 | 51.68 | +1.32 | −0.01 |
| ss | Lock edges without mismatch (code) | 7 to 63 | | 7 to 63 | | none |
| ss | Lock range at the centre code (%) | −7.5 / +40 | | −10.0 / +32.5 | | shifted down |
| ss | Samples whose window reaches code 63 | 10 of 12 | | 12 of 12 | | 2 more |
| ff | Quadrature error, worst sample (°) | 13.60 | −9.60 | 13.32 | −9.32 | +0.28 |
| ff | Duty, lowest sample (%) | 47.59 | +0.59 | 47.57 | +0.57 | −0.02 |
| ff | Duty, highest sample (%) | 51.77 | +1.23 | 51.68 | +1.32 | +0.09 |
| ff | Lock edges without mismatch (code) | 7 to 15 | | 7 to 15 | | none |
| ff | Lock range at the centre code (%) | −17.5 / +40 | | −25.0 / +40 | | low side wider |

At ss the bench exits with a failure at both settings, because samples whose window reaches code 63
fail it, so the ss figures above are printed but not judged (the quadrature and duty rows stand on the
pending list with this cause). The quadrature rows are missed at both settings by 5.6° to 9.6°.

## Closed loop at tt

`benches/loop/run.py --corner tt` with and without `--wire-div 2`.

| Figure | wire_div 1 | wire_div 2 | Limit | Margin, 1 and 2 |
| --- | --- | --- | --- | --- |
| Lock figure (ps) | 6.834 | 6.835 | ≤ 25 | +18.17, +18.17 |
| Drift of fb before release (ps a cycle) | 0.138 | 0.134 | ≤ 0.25 | +0.112, +0.116 |
| Transistor run, start and end error (ps) | −13.47 → +0.42 | −13.46 → +0.27 | | |
| Count error against N = 16 | 0 | 0 | 0 | met, met |
| Correction sign | 1 | 1 | 1 | met, met |
| ILFD lock edges under VCO drive (code, to 4 codes) | 7 to 23 | 7 to 23 | | |
| Supply power at 3.2 GHz (mW) | 5.915 | 5.929 | ≤ 24 | +18.09, +18.07 |

## Why the margins moved as they did

The doubled wire adds about 0.15 fF to each ILFD ring node, a few percent of the node's load, so the
free-running ring is a little slower at each code and a code or two more tail current reaches the same
frequency. That is the high edge moving from 21 to 23 at tt, and at ss, where the window already ends
at code 63, it takes the last two samples to that end as well. The slower ring also moves the lock
range measured at the centre code toward the low side (ss −10 % against −7.5 %, ff −25 % against
−17.5 %), because the centre code's free-running frequency now sits a little further below the
injection.

The quadrature error comes from the offsets of the ring and its injectors (`doc/failures/ilfd-mismatch-budget.md`).
With the doubled wire the worst sample reads 0.1° to 0.4° lower at every corner. That is within the
scatter of twelve samples and far short of the 4° row, and the per-device offset runs of the ILFD
testbench were not repeated with the doubled wire, so we have not separated its cause. The duty is set
by the buffers' self-biased first stage and moves by 0.09 % or less.

The loop's lock figure is the settling run's static offset, which the PFD, pump and filter set, and
the transistor run shows the same count, sign and drift before release with either wire load. The
loop bench finds the ILFD's edges only to within four codes, so the two-code move of the high edge
does not show there. The supply power rises by 0.014 mW.
