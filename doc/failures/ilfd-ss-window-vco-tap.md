# ILFD window at ss reaches code 63 under the VCO's own tap

## Symptom

Under the replayed VCO tap the divbuf bench at ss finds the sample-free 6.4 GHz window at codes 8 to
63, and 10 of its 12 mismatch samples lock up to code 63 (clean-clone CI at 4438d20). The bench then
fails at ss, with and without the doubled wire, so the duty rows are not judged there. The ILFD
testbench's own copy of the tap gives 5 to 45 at ss, so the high edge moves up under the real drive.

## Cause

The code law is flat at the top at ss (code 63 runs the ring at about 3.85 GHz), so a small loss of
ring speed moves the high edge by many codes. The offsets of a sample moved its high edge by up to
ten codes above the sample-free one.

## Attempts

Weaker injectors narrow the window in code. Each was run in a copy of the tree at 661b535 with only
the injector changed (outside CI).

| Injector | tt window | ss window | ff window | Lock range at the centre, tt and ss | Samples at code 63 (ss) |
| --- | --- | --- | --- | --- | --- |
| 5 fins (landed) | 8–21 | 8–63 | 7–15 | −17.5 / +40 %, −7.5 / +40 % | 10 of 12 |
| 4 fins | 7–18 | 7–51 | 6–13 | −17.5 / +40 %, −7.5 / +32.5 % | the one sample run (10 to 63) |
| 3 fins | 7–16 | 7–40 | 6–11 | −10 / +32.5 %, −10 / +17.5 % | 1 of 12 (6 of 12 with wire_div 2, window 9–54) |

With 3 fins the sample-free window is bracketed at every corner, but the bench still fails at ss. Two
of the twelve samples at ss (two also with wire_div 2) gave fewer than four output edges in the
quadrature window at their centre code, although the lock-test deck had found both of their edges.
The other figures hardly moved: 12.25° at tt, 13.58° at ff, 11.80° and 13.10° with wire_div 2, and
duty from 47.50 % to 51.80 %. The loop bench gave lock figures of 13.54 ps at tt, 11.44 ps at ss and
13.53 ps with wire_div 2, all with a correction sign of 1. At ff the drive top's operating point then
failed in every stepping method until gmin stepping started at once (`noopiter`), which the loop bench
now tries when an operating point fails. The ILFD testbench at tt gave 5–14, 4–10 and 4–8 at 6.4,
5.6 and 4.8 GHz and −21 / +37.5 % at the centre.

The 3-fin injector is not landed. It trades the lock range at the centre down to 10 % for a window
that is bracketed only without mismatch, and the ss bench still fails. The next step is more ring
speed at the top codes at ss, where the law is flat, rather than weaker injection.

## Run

`python3 benches/divbuf/run.py --corner C --samples 0` and `--samples 1` for the 4- and 3-fin
injectors; the whole bench at tt, ss and ff with and without `--wire-div 2`, `benches/loop/run.py` at
tt, ss, ff and tt with `--wire-div 2`, and `benches/ilfd/run.py --corner tt` for the 3-fin injector
(schematic). The ff loop run and the ILFD testbench at ss were stopped before their end.
