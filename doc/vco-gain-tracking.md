# VCO gain against the passives

The loop gain is Icp·R·Kvco/N. The pump takes its reference from vdd/2 across a resistor of R's
type, so Icp·R is fixed by vdd and does not move with R. At lock the band search and the loop bring
f to the rate, so Kvco is (Kvco/f)·f and the loop gain holds only while Kvco/f at the landing holds.
This note explains how the VCO makes Kvco/f follow the pump, and what is left of the spread.

## How the footer sets Kvco/f

The ring is a starved three-stage ring. Its frequency follows the footer current I as about I^α,
with α about 0.65 (0.63 to 0.70 in the tt and ss transients), so at the landing

    Kvco/f ≈ α · G / I,  with G = dI/dvctrl.

In the previous cell I came from Rfix and followed 1/R, but G came from Nctl, Nctr and Nptl, whose
gates sit on vctrl and whose sources sit on the ring's virtual ground, so G followed the transistors
alone. Kvco/f therefore moved as R. There was no room for degeneration, because vs sits near 0.22 V.

In this cell the whole ring current is Nfix, a 60:1 mirror of Ndio, and the fine path steers Ndio's
current instead of the ring's. Its currents are 60 times smaller (about 10 to 30 µA), so each half
can carry a source resistor of the R type. The two halves are:

| Device | Drives | Active range | Degeneration |
| --- | --- | --- | --- |
| Nvn (lvt nmos, 8 fins) | into Ndio through the 4:11 pmos mirror Npd/Npm | from about 0.2 V up | Rvn 20 kΩ·rscale to vf |
| Nvp (sram pmos, 8 fins) | out of Ndio through the 4:11 nmos mirror Nnd/Nnm | up to about 0.35 V | Rvp 16 kΩ·rscale to a tap at about 0.79·vdd (Rta, Rtb) |

Nvp's tap and its high threshold end it below mid control, so around the landing the slope comes
mostly from Nvn, which is degenerated there. Both I and G then follow 1/R, and because G is set by
resistors rather than by the transistors' gm, Kvco/f also moves much less with the process.

## Hand estimate

With a fully degenerated fine path and a stiff footer, G·R and I·R are both constant and Kvco/f does
not move with R at all. Three things were expected to leave a residue, and a DC model of the footer
with the ring as 0.37 V behind 24 Ω (its measured dynamic load at tt) put a number on each:

- Nfix near triode. At 600 fins and 40 nm the footer gain from vb fell as the current rose, which
  alone gave ×1.26 in Kvco/f over rscale 0.8 to 1.2 with an ideal 1/R injection. At 1200 fins and
  20 nm the same model gave ×1.14.
- The hand-over between the halves. There each half runs in weak inversion with gm·R near one, so
  only part of its slope follows 1/R.
- The diode loop. Current injected into Ndio splits between the diode and Rfix, and the share
  changes with the current level.

For the footer sizes tried, the DC model with both halves in place put the residue at ×1.1 to ×1.2
over rscale 0.8 to 1.2, and the process spread at equal passives within 10 %.

## Results

Kvco/f at the 6.4 GHz landing, over the span where lock can land in the band that the search keeps,
from the model bench (`python3 benches/model/run.py --corner <corner>`). The rows with rscale = cscale
at the corner's own value are the `corner` cases, and the other two are the crossed cases. Before is
the previous cell at 1bbf534, after is this revision.

| Corner | rscale | Before (1/V) | After (1/V) |
| --- | --- | --- | --- |
| tt | 0.8 | 0.370 to 0.386 | 0.425 to 0.429 |
| tt | 1.0 | 0.492 to 0.534 | 0.480 to 0.496 |
| tt | 1.2 | 0.535 to 0.626 | 0.528 to 0.545 |
| ss | 0.8 | 0.276 to 0.315 | 0.262 to 0.435 |
| ss | 1.2 | 0.361 to 0.396 | 0.394 to 0.565 |
| ff | 0.8 | 0.557 to 0.612 | 0.439 to 0.511 |
| ff | 1.2 | 0.839 to 0.877 | 0.522 to 0.567 |

The loop gain over every rate, band and span, with the pump's extreme samples, against the window
×0.60 to ×1.45:

| Corner | Before | After |
| --- | --- | --- |
| tt | ×0.548 to ×1.630 | ×0.652 to ×1.627 |
| ss | ×0.357 to ×1.210 | ×0.317 to ×1.563 |
| ff | ×0.961 to ×2.101 | ×0.766 to ×1.429 |

At tt Kvco/f moves ×1.26 from rscale 0.8 to 1.2, against ×1.54 before, and with the corner's own
passives it sits within 2 % of the design point (3.12 GHz/V at 6.4 GHz). At ff the crossed case
moves ×1.13 against ×1.49 before. The highest tt case (rc120, 5.6 GHz in band 4) takes pump code 5
from the controller's table, which was fitted to the previous cell and gives band 4 a quarter more
current than its neighbours. At ff every loop-gain, bandwidth and peaking row is now inside its window,
but the bench still stops on its cold start with the bank offset at 4.8 GHz, where vctrl leaves the
control range in band 15, as it did with the previous cell.

At ss the local Kvco falls by about a third from the bottom of the control range to the top. The
ring's virtual ground drops to 0.19 V at 110 °C, the incremental Nfix/Ndio ratio falls from 49 to 40
over the range, and the ring's f/I falls as the current rises. The model bench reads Kvco over the whole span
where lock can land, so the ss rows spread wider than before although the slope at the landing
itself no longer follows the process. This is not solved in this revision.

## Refitted pump table

The controller's pump code by band was fitted to the previous cell's band ends, and it gives band 0
code 6, band 4 code 5 and bands 11 to 15 code 2. Refitted by `scripts/make_tables.py` to this cell's
band ends (the vco bench's, at all three corners) it becomes code 3 in every band but band 0, which
gets code 4. The model bench run on a scratch copy with that table gave:

| Corner | Loop gain | Bandwidth, crossed (MHz) | Bandwidth, pump extremes (MHz) | Peaking, pump extremes (dB) |
| --- | --- | --- | --- | --- |
| tt | ×0.737 to ×1.319 | 7.29 to 12.06 | 6.75 to 13.23 | 1.29 |
| ss | ×0.323 to ×1.306 | 3.49 to 7.95 | 3.26 to 13.10 | 2.30 |

Every tt row is then inside its window, and at ss the low side remains.

## Other VCO figures

Before is the previous cell on this revision's benches, after is this cell. The first five rows are
from `python3 benches/vco/run.py --corner <corner>`, the last three from the same bench with
`--sweep` (before: the VCO tuning sweep record).

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| Lowest frequency (GHz) | 2.841 → 2.872 | 1.837 → 1.888 | 4.563 → 4.616 |
| Highest frequency (GHz) | 10.512 → 10.648 | 6.929 → 7.307 | 16.161 → 15.760 |
| Least band overlap (%) | 11.32 → 11.62 | 6.08 → 9.30 | 17.65 → 13.29 |
| Kvco at the 6.4 GHz landing (GHz/V) | 2.944 → 3.092 | 2.263 → 2.997 | 3.581 → 3.186 |
| Supply power at the 6.4 GHz landing (mW) | 3.965 → 4.160 | 2.736 → 2.941 | 5.856 → 5.614 |
| Drift from −40 to 110 °C at mid control (%) | −3.65 → +3.55 | −4.85 → +3.38 | −4.67 → +1.82 |
| Local Kvco over its mid value | 0.89–1.09 → 0.88–1.04 | 0.88–1.10 → 0.72–1.15 | 0.79–1.19 → 0.84–1.05 |
| Largest band step over smallest fine range | 0.44 → 0.43 | 0.62 → 0.52 | 0.32 → 0.39 |

The reference runs at a lower current density than before, so its current rises more with
temperature and the drift at fixed vctrl changed sign with about the same size. The supply power
at the landing rose by 5 % at tt and 7 % at ss and fell by 4 % at ff.

The loop bench (`python3 benches/loop/run.py --corner tt`) on this revision locks with a static
offset of 7.02 ps (6.62 ps before), a count error of 0, both correction signs 1, a drift before
release of 0.005 ps a cycle and 6.05 mW, and its trim reached 6.4 GHz in five runs with the loop
top offset unchanged.
