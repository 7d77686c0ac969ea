# VCO gain does not track the passives

## Symptom

With R and C at the other extreme of their spread against the corner's transistors, the model bench
found the loop gain Icp·R·Kvco/N at ×0.55 to ×1.63 of the design point at tt, ×0.36 to ×1.21 at ss
and ×0.96 to ×2.10 at ff, pump extremes included (`python3 benches/model/run.py --corner <corner>`
at 1bbf534). The window is ×0.60 to ×1.45. Kvco/f at the 6.4 GHz landing moved about as R
(0.37, 0.51 and 0.58 /V at tt for rscale 0.8, 1.0 and 1.2).

## Cause

The pump holds Icp·R, because its reference is vdd/2 across an R-type resistor. The VCO's fixed
current came from Rfix and followed 1/R, while the fine devices (Nctl, Nctr, Nptl) hung on the
ring's virtual ground and followed the transistors only. At the landing the band search brings f
back to the target, so Kvco/f ≈ α·G/I (G = dI/dvctrl, α = dln f/dln I, about 0.65) scaled as R.
The fine devices had no room for degeneration, because vs sits near 0.22 V.

## Attempts

1. Fine path moved into Ndio, where its currents are 60 times smaller: an nmos and a pmos half,
   each with a 20 kΩ·rscale source resistor, mirrored 1:4 into and out of Ndio, both halves in the
   sram flavour so that their knees meet at mid control. A DC model that held vs at 0.24 V
   predicted Kvco/f within ×1.19 over rscale 0.8 to 1.2, but the transient tuning deck of the model
   bench, landed near 6.4 GHz, still gave 0.39, 0.51 and 0.59 /V at tt. With the ring modelled as
   0.37 V behind 24 Ω the DC model agreed. Nfix (600 fins, 40 nm) ran with 0.2 V of drain room
   and less than its overdrive, so its gain from vb fell as the current rose, and the diode loop
   (Rfix in parallel with 1/gm of Ndio) took a share that grew with R.
2. Nfix and Ndio shorter and four times wider (2400 and 40 fins, 20 nm, Rfix 5 kΩ) with an lvt
   nmos half and the pmos half's resistor returned to a tap 0.15 V below vdd, which moves the
   hand-over below mid control where the nmos half is well degenerated. Kvco/f at the landing
   became 0.52, 0.61 and 0.66 /V at tt (×1.27), 0.45 to 0.58 at ss and 0.59 to 0.68 at ff. The
   reference then runs in weak inversion and its current rises steeply with temperature, and the
   drift from −40 to 110 °C at mid control turned to +5.5 % at tt, +5.4 % at ss and +3.7 % at ff
   (−3.7, −4.8 and −4.7 % before). An lvt footer pair gave the same drift.
3. Footer pair at half that width (1200 and 20 fins, 20 nm, Rfix 4 kΩ). Drift +2.1, +1.6 and
   +0.6 %, Kvco/f 0.40, 0.50 and 0.55 /V at tt. The model bench at tt gave ×0.63 to ×1.51. The vco
   bench at ff lost 4.8 GHz (band 15 started at 4.97 GHz), so Rfix went to 4.6 kΩ with the
   mirrors at 4:12, which gave ×0.73 to ×1.54 at tt, ×0.84 to ×1.55 at ff and ×0.34 to ×1.70 at ss.
   The ss figure is worse than before. There the local Kvco falls by a third from the bottom of
   the range to the top (the ring's α and Nfix's gain both drop as vs falls to 0.19 V at 110 °C),
   and the bench reads Kvco over the whole span where lock can land in a band. Variants that did
   not help: 2400 fins at 40 nm (same shape), a 16-fin nmos half with an slvt mirror (same ss
   droop), an sram nmos that adds slope at the top (ss flatter, tt and ff rise by 25 to 45 %), and
   a three times wider enable switch (ss shape worse).
4. Mirrors at 4:11, which puts the tt 6.4 GHz landing at 3.07 to 3.18 GHz/V against the design's
   3.12 GHz/V. The model bench gave ×0.652 to ×1.627 at tt, ×0.317 to ×1.563 at ss and ×0.766 to
   ×1.429 at ff. The tt high side comes from the pump table's code 5 in band 4, and with the table
   refitted to this cell tt reads ×0.737 to ×1.319. At ss the low side stays at ×0.32, from the
   droop described in attempt 3.

## Result

Attempt 4 is not in the design. At the corners' own passives it gave Kvco/f at the 6.4 GHz landing of
0.48 to 0.50 /V at tt, 0.39 to 0.57 at ss and 0.44 to 0.51 at ff (0.49 to 0.53, 0.36 to 0.40 and 0.56
to 0.61 with the landed cell), and from rscale 0.8 to 1.2 it moved ×1.26 at tt against ×1.54. With
the pump and preset tables regenerated from its own band ends (`make vco-sweep` at d6485de, then
`make tables`, at 85b2d55) the model bench gave:

| Figure | tt | ss | ff | Limit |
| --- | --- | --- | --- | --- |
| Bandwidth, own passives (MHz) | 8.50 to 10.10 | 6.68 to 11.81 | 8.61 to 11.97 | 5 to 15 |
| Bandwidth, passives crossed (MHz) | 7.35 to 12.06 | 3.48 to 7.95 | 11.23 to 13.34 | 5 to 15 |
| Peaking, passives crossed (dB) | 1.22 | 2.17 | 0.52 | 1.5 |
| Bandwidth at the pump's extreme samples (MHz) | 6.80 to 13.24 | 3.25 to 13.10 | 7.99 to 14.53 | 5 to 15 |
| Peaking at the pump's extreme samples (dB) | 1.29 | 2.31 | 1.15 | 1.5 |
| Loop gain over the design point | ×0.743 to ×1.319 | ×0.323 to ×1.306 | ×0.870 to ×1.449 | ×0.60 to ×1.45 |
| Cold start (µs) | 4.70 | 4.48 | one case fails, as with the landed cell | 6 |

tt and ff then meet every loop-gain row, and ss misses them further than the landed cell, because at
110 °C the local Kvco falls by a third across the control range. The vco bench passed at every corner
(least overlap 11.6, 9.3 and 13.3 %, lowest band 2.87, 1.89 and 4.62 GHz, highest 10.65, 7.31 and
15.76 GHz) and the drift from −40 to 110 °C became +3.55, +3.38 and +1.82 %. The divbuf bench at tt
gave the same figures as with the landed cell. The loop bench passed at tt and ff, but stopped at ss, as
the next section describes, so a row that the landed cell meets would be lost.

## Loop bench at ss

With this cell and the refitted tables the loop bench stops at ss before its transistor run
(`python3 benches/loop/run.py --corner ss` at 85b2d55). The trim reached 6.39989 GHz at vctrl
0.2976 V in four runs, because the loop top now runs 1.72 % above the tuning row at ss against the
0.23 % that the bench starts from. The settling run gave a static offset of 8.89 ps and a model error
of 8.4 %, and the hold run drifted by −0.032 ps a cycle. The bench then stopped on the hold run's
frequency trend, +0.050 % projected over the ten-cycle window against the 0.02 % it allows.

Over the 1.5 ns that the trend is fitted to, the VCO stays within 2·10⁻⁵ of 6.4 GHz, but it steps up
by about 1.7·10⁻⁵ near 1.2 ns while vb, vs and vt hold to 20 µV, and the straight line through the
periods carries that step over 25 ns. The same hold deck rerun by hand at a 1 ps step read 6.4027 GHz,
0.04 % above the 2 ps run, with a step of 0.5·10⁻⁵ and a projection of +0.026 %, still over the limit.
The landed cell passes this check at ss. The cause of the step has not been found, so the cell was
not landed.

## Runs

Transient tuning decks of the model bench (`benches/model/vco_tuning.sp`, five levels) in bands
near the 6.4 GHz landing, DC footer models and mid-control points at −40 and 110 °C, all run by
hand in scratch folders outside the repository, and the model and vco benches as named.

The loop bench at ss as named, and its hold deck rerun at 1 ps and 2 ps with the VCO's bias and bank
nodes saved, in a scratch folder outside the repository.
