# VCO hold range, coverage and spread

## Symptom

With the slvt mirror footer (Nfix 600 fins and Ndio 10 fins at 40 nm, Rfix 3 kΩ), the frequency at
fixed vctrl fell by 3.65 % at tt, 4.85 % at ss and 4.67 % at ff from −40 to 110 °C (`make vco-sweep`),
against 4 % at most. The smallest fine range was 14.4 % at ss against a band step of 8.9 %, so a
drift of 4 % would have needed 16.9 %. The bank reached 4.56 to 16.2 GHz at ff and 1.84 to 6.94 GHz
at ss, and under mismatch 4 of 12 ff samples started band 15 above 4.8 GHz (failure note "VCO bank
misses 4.8 GHz at ff under mismatch").

## Budget

The mismatch budget was taken one device at a time. Each run puts 15 mV of `delvtrand` on one
device of the sample-free cell and reads the frequency at mid control in the 6.4 GHz band (band 5 at
tt, 0 at ss, 12 at ff), 4 ns runs at a 3 ps step. A group's σ is one device's change times the root
of its count, and the groups add as a root sum. The table gives σ of f in percent.

| Group | mirror tt | mirror ss | mirror ff | resistor tt | resistor ss | resistor ff |
| --- | --- | --- | --- | --- | --- | --- |
| Nfix | 6.17 | 4.58 | 6.95 | | | |
| Ndio | 4.68 | 3.33 | 5.49 | | | |
| fine path (Nctl, Nctr, Nptl) | 0.50 | 0.39 | 0.60 | 0.59 | 0.42 | 0.71 |
| Nen | 0.08 | 0.10 | 0.06 | 0.08 | 0.10 | 0.05 |
| ring inverter nmos (6) | 0.87 | 1.09 | 0.66 | 1.25 | 1.37 | 1.02 |
| ring inverter pmos (6) | 0.85 | 0.80 | 0.85 | 1.20 | 1.04 | 1.27 |
| latches (12) | 0.44 | 0.38 | 0.38 | 0.34 | 0.32 | 0.29 |
| root sum | 7.86 | 5.85 | 8.95 | 1.86 | 1.80 | 1.80 |

The mirror pair carried nearly all of the spread. Every instance carries one 15 mV offset whatever its
size, and Nfix runs at about 6 /V of gm/I, so its offset moved the ring current by about 9 % and the
frequency by 6 %. Ndio's offset moved vb, and Nfix copied it. Degeneration could not fix this in the
room there is. The ring holds vs near 0.24 V at tt, Nen takes 30 mV, and Nfix needs most of the rest
as drain voltage, so a source resistor could take about 70 mV, which lowers gm/I by a third.

The drift budget came from the footer's operating point at −40, 25 and 110 °C, at mid control in the
6.4 GHz band. With the mirror, vb stayed within 7 mV and the supply current within 1.8 % over
temperature at every corner, because the reference sat at its zero-temperature-coefficient density.
So the whole drift was the ring's own, which slows at fixed current as it warms while its virtual
ground vs rises (by 19 mV at tt). A footer whose current grows with vs turns that rise into current.
With the resistor the supply current rises by 4.5 % at tt, 4.8 % at ss and 3.7 % at ff from −40 to
110 °C, and the frequency follows it with a power of about 0.65, which takes back about 3 % of the
drift.

## Fix

The mirror was replaced by one footer resistor, Rfoot = 39.5 Ω·rscale from vs to vf. The ring's nmos
set vs across it, 0.24 V at tt, so the ring current is (vs − vf)/Rfoot plus the fine path. The resistor has
no threshold offset, and the ring's own devices are many and each moves the frequency by 0.56 % or
less. Because the footer now gives way, part of the fine path's current is lost to a rise of vs, so
the fine devices were made 1.55 times wider (Nctl 78, Nctr 47, Nptl 93 fins) to keep the fine range.
The ring current still follows 1/R, as the mirror's did.

## Attempts

The first five attempts were scratch runs built from the bench's own functions: the band ends of
bands 0 and 15 (read as the vco bench reads them) and the fixed-vctrl runs at −40 and 110 °C in
bands 5, 0 and 12, outside the repository.

| Attempt | Footer and fine path | Drift tt / ss / ff (%) | ff band 15 bottom (GHz) | ss band 0 top (GHz) | ss fine range, band 0 (%) |
| --- | --- | --- | --- | --- | --- |
| 1 | mirror with 12 Ω under Nfix and 720 Ω under Ndio, Rfix 2.3 kΩ | −4.1 at tt | | | |
| 2 | Rfoot 42 Ω, fine path as before (50, 30, 60 fins) | +0.16 / −0.98 / −1.02 | 4.461 | 6.762 | 10.6 |
| 3 | Rfoot 42 Ω, fine path ×1.4 (70, 42, 84) | +0.05 / −1.08 / −1.14 | 4.254 | 6.880 | 15.0 |
| 4 | Rfoot 39 Ω, fine path ×1.4 | −0.44 / −1.63 / −1.62 | 4.440 | 7.011 | 13.8 |
| 5 | Rfoot 40 Ω, fine path ×1.7 (85, 51, 102) | −0.37 / −1.53 / −1.55 | 4.224 | 7.048 | 17.4 |
| 6 | Rfoot 39.5 Ω, fine path ×1.55 (78, 47, 93), kept | −0.40 / −1.57 / −1.58 | 4.333 | 7.032 | 15.6 |

Attempt 1 kept the drift of the mirror and took 70 mV of the footer's room, so it was not taken
further. Attempt 2 showed the resistor's spread (root sum 1.84 % at tt) and a drift of about 1 %, but
its fine range fell to 10.6 % at ss against a step of 8.2 %, which breaks the two-thirds rule.
Attempts 3 and 4 either reached 7.0 GHz at ss or 4.4 GHz at ff, not both. Attempt 5 met both with
more Kvco than needed (fine range 34 % at ff). Attempt 6 lies between them.

## Result

The vco bench and the sweep on the kept cell (7fa52e5), each at tt, ss and ff. The vco bench was also
run on the mirror cell (that of aa3d272, given to the same bench as its netlist) for the columns
"before".

| Figure | tt | ss | ff | tt before | ss before | ff before | Run |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Lowest frequency (GHz) | 2.773 | 1.853 | 4.333 | 2.841 | 1.837 | 4.563 | vco bench |
| Highest frequency (GHz) | 10.516 | 7.032 | 16.063 | 10.512 | 6.929 | 16.161 | vco bench |
| Least overlap of adjacent bands (%) | 14.49 | 7.44 | 23.01 | 11.32 | 6.08 | 17.65 | vco bench |
| Drift from −40 to 110 °C at mid control (%) | −0.40 | −1.57 | −1.58 | −3.65 | −4.85 | −4.67 | vco bench |
| Smallest fine range less largest step (%) | 13.97 | 6.75 | 22.40 | 10.83 | 5.50 | 16.87 | vco bench |
| Largest step over smallest fine range | 0.376 | 0.568 | 0.263 | 0.439 | 0.616 | 0.322 | vco bench |
| Kvco at the 6.4 GHz landing (GHz/V) | 3.384 | 2.410 | 4.333 | 2.944 | 2.263 | 3.581 | vco bench |
| Power at the 6.4 GHz landing (mW) | 3.95 | 2.79 | 5.73 | 3.96 | 2.74 | 5.86 | vco bench |
| ngspice CPU (s) | 70 | 74 | 136 | 80 | 82 | 129 | vco bench |
| Local Kvco over its mid value, every band | 0.907 to 1.084 | 0.875 to 1.106 | 0.795 to 1.142 | 0.890 to 1.090 | 0.883 to 1.100 | 0.794 to 1.190 | `make vco-sweep` |
| Samples holding 4.8 and 6.4 GHz, of 12 | 12 | 12 | 12 | 12 | 12 | 8 | `make vco-mismatch` |
| σ of the bottom of band 15 under mismatch (%) | 1.8 | 1.6 | 2.1 | 5.5 | 4.3 | 6.8 | `make vco-mismatch` |

The local Kvco, mismatch and σ rows "before" are those of the earlier sweep and mismatch records of the
mirror cell.

The frequency need not move one way with temperature. At fixed vctrl at tt and ss it is lowest near
25 °C, 1.1 % and 1.7 % below its value at −40 °C, and at ff it falls by 1.5 % to 25 °C and 1.6 % to
110 °C. The largest change between two of the three temperatures run is therefore 1.7 %, and the fine
range less the step leaves room for twice that at every corner.

Kvco at the landing rose by 15 % at tt, 7 % at ss and 21 % at ff. The pump table is refitted from the
new band ends by `make tables`, and each corner lands 6.4 GHz in its own bands (5, 0 and 12), so the
table takes most of that rise back.

## Downstream

With the band ends of the sweep in the table figures and the tables regenerated (`make tables`), the
logic bench gave no failure, and the model bench gave the figures below
(`python3 benches/model/run.py --corner <corner>`, pinned to three cores), beside those of the mirror
cell in the clean-clone CI run at 9896d6f.

| Figure | tt | ss | ff | tt before | ss before | ff before |
| --- | --- | --- | --- | --- | --- | --- |
| Bandwidth, own passives (MHz) | 9.10 / 10.76 | 6.87 / 10.93 | 10.11 / 11.63 | 8.62 / 11.05 | 6.60 / 10.89 | 9.54 / 12.35 |
| Peaking, own passives (dB) | 0.76 | 0.70 | 0.98 | 0.79 | 0.72 | 1.02 |
| Bandwidth, passives crossed (MHz) | 5.92 / 14.86 | 3.19 / 5.39 | 18.51 / 19.50 | 5.43 / 14.95 | 3.81 / 5.88 | 17.58 / 18.98 |
| Peaking, passives crossed (dB) | 1.43 | 2.35 | 1.13 | 1.52 | 2.02 | 1.04 |
| Bandwidth at the pump's extreme samples (MHz) | 5.52 / 15.96 | 2.94 / 12.31 | 9.20 / 21.07 | 5.07 / 16.24 | 3.53 / 12.11 | 8.87 / 20.16 |
| Peaking at the pump's extreme samples (dB) | 1.50 | 2.52 | 1.43 | 1.61 | 2.15 | 1.25 |
| Loop gain over the design point | ×0.599 to ×1.600 | ×0.283 to ×1.229 | ×0.993 to ×2.220 | ×0.55 to ×1.63 | ×0.36 to ×1.21 | ×0.96 to ×2.10 |
| Cold start, worst (µs) | 4.26 | 4.72 | 3.68, every case locks | 4.16 | 4.56 | one case fails |
| vctrl excursion over the temperature ramp, held in lock (mV) | 7.8 to 8.8 | 36.7 to 43.2 | 22.3 to 23.1 | 75 to 82 | 124 to 136 | 76 to 84 |

The rows with the corner's own passives stay met, and the ff cold start now locks in every case. The
crossed-passive rows (DR-28) move apart. tt meets its crossed bandwidth and peaking now, while ss and
ff move further out. The footer resistor shares each change of the fine-path current with the ring
in the ratio g·R/(1 + g·R), where g is the ring's conductance seen from vs. With R low (ss
transistors, passives at −20 %) less of the fine current reaches the ring and Kvco falls, and with R
high (ff, +20 %) it rises. So the fine path now follows R the wrong way on top of the ring current's
1/R. In band 5 at tt and mid control (±50 mV, fixed band), Kvco/f goes from 0.443 to 0.553 and
0.665 /V for rscale 0.8, 1.0 and 1.2, ×1.50 over the span, against 0.394, 0.482 and 0.568 /V (×1.44)
for the mirror cell. DR-28 still needs a fine path that follows 1/R.

The loop bench at tt, ss and ff (`python3 benches/loop/run.py --corner <corner>`) and the divider-and-
buffer bench at tt, which replays the VCO tap, kept every row they met before:

| Figure | tt | ss | ff | tt, divider wire doubled |
| --- | --- | --- | --- | --- |
| Loop lock figure (ps) | 6.83 | 8.83 | 5.69 | 6.84 |
| Drift of fb before release (ps a cycle) | 0.138 | 0.009 | −0.045 | 0.134 |
| Model against the settling run (%) | 6.81 | 8.21 | 5.99 | 6.81 |
| Supply power at 3.2 GHz (mW) | 5.92 | 4.48 | 8.18 | 5.93 |
| Count error | 0 | 0 | 0 | 0 |
| ngspice CPU (s) | 574 | 497 | 776 | 583 |

The tt columns are those of the runs with the loop top's offset at 1.18 % (below).

The divider-and-buffer bench at tt gave lock edges 8 to 21, a lock range of −17.5 / +40 %, a worst
quadrature error of 12.48° and duty 47.55 to 51.70 %, the figures of the mirror cell, in 733 s.

The first loop run with the doubled divider wire stopped before its transistor run. Its hold run saw
the VCO fall by 6·10⁻⁵ over the 1.5 ns the trend is fitted to, while vctrl held within 5 µV, and the
projection over the window came to −0.0238 % against 0.02 %. The state it starts from is the end of the
vctrl trim, and the trim starts from the loop top's known offset above the tuning row
(`LOOP_TOP_OFFSET`). That offset was set to 1.18 % at tt, the mean of `model_scale_pct` in the two tt
runs (1.19 and 1.17 %), in place of the mirror cell's 1.25 %. The trim then took four runs, the hold
run's trend came to +0.0026 %, and the loop locked. The tt loop without the doubled wire was run again
with the same offset and locked as before (trend −0.0087 %, fb drift 0.138 ps a cycle against 0.072
with the old offset). The trend check depends on how far the bank has settled at the end of the trim,
so its margin at tt is small and depends on the trim's path.

## Runs

`taskset -c 2,3,4 python3 benches/vco/run.py --corner tt|ss|ff --build build/vco_new` (and with the mirror
cell as `SIGNOFF_NETLIST`, `--build build/vco_old`), `make vco-sweep
CORNER=tt|ss|ff` and `make vco-mismatch CORNER=tt|ss|ff` (each pinned to three cores) on 7fa52e5. Then
`make tables` and, each pinned to the same three cores and run one at a time, `benches/logic/run.py`,
`benches/model/run.py --corner tt|ss|ff`, `benches/loop/run.py --corner tt|ss|ff`,
`benches/loop/run.py --corner tt --wire-div 2` and `benches/divbuf/run.py --corner tt` on the tables of
a0df14c, with the tt loop runs repeated after the change of the loop top's offset. The budget, the
operating points, the attempts and the Kvco/f against rscale were scratch runs outside the repository.
