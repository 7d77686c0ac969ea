# Quadrature with a seeded VCO driving the divider

The divider-and-buffer bench drives its ILFD with a replay of the sample-free VCO's tap, so the VCO's
own mismatch never reaches the quadrature figure. The design review's follow-up study (DR-41) put
that share at 1.33° σ a spacing for the landed ILFD, from the ILFD testbench's sensitivity to
single tap-edge shifts and the tap edges of twelve seeded VCOs. This record drives the bench's own twelve samples with the VCO cell instead, each VCO
carrying the sample's seeded `delvtrand` of 15 mV on every device, and compares the result with the
replayed tap sample by sample.

## How it is run

    make divbuf-vco-seeded CORNER=tt

This runs `benches/divbuf/run.py --seeded-vco` and writes its output to
`build/divbuf_vco_seeded/<corner>.out`. The bench first runs as the sign-off runs it. Then each
sample whose centred window is locked on the replay is run again with the VCO cell in the deck:

1. The sample's VCO, with its offsets and with the sample's ILFD and calibration path loading its
   tap, is brought to within 0.5 % of 6.4 GHz by a halving search over the bands at vdd/2 and then
   secant steps of vctrl. Where 6.4 GHz lies beyond an end band at vdd/2, vctrl alone is trimmed
   in that band.
2. Its lock edges are searched on the lock-test deck with the VCO in place of the replay, walking
   out from the edges that the same sample had on the replay.
3. The centred window runs at the midpoint of those edges, and it must stay locked over its nine
   edges against the VCO's own mean rate over the window. A free VCO still wanders a little after
   its start, so a rate counted at the start would read its wander as drift.

The run prints each sample's band, vctrl, frequency, edges, centre and quadrature error
(`vco_sample<k>_*`) next to the replay's (`vco_sample<k>_replay_quad_err_deg`), and then the worst
error, the duty extremes, the σ of one spacing over the samples for both drives, and the RMS change
of the four spacings between the two drives (`vco_shift_rms_deg`). That change includes the move of
a sample's centre where its edges moved.

## Results at tt

| Sample | Band | vctrl (V) | VCO (GHz) | Edges, replay | Edges, VCO | Centre, replay / VCO | Error, replay (°) | Error, VCO (°) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 5 | 0.400 | 6.418 | 9 to 24 | 9 to 24 | 16 / 16 | 5.97 | 6.95 |
| 1 | 5 | 0.300 | 6.380 | 8 to 22 | 9 to 22 | 15 / 15 | 12.49 | 12.48 |
| 2 | 6 | 0.412 | 6.402 | 7 to 27 | 7 to 27 | 17 / 17 | 4.84 | 5.76 |
| 3 | 6 | 0.374 | 6.399 | 7 to 22 | 8 to 22 | 14 / 15 | 2.11 | 2.88 |
| 4 | 5 | 0.350 | 6.386 | 10 to 23 | 10 to 23 | 16 / 16 | 1.92 | 2.05 |
| 5 | 7 | 0.350 | 6.412 | 9 to 19 | 10 to 19 | 14 / 14 | 2.77 | 3.19 |
| 6 | 5 | 0.379 | 6.398 | 10 to 25 | 10 to 25 | 17 / 17 | 1.53 | 1.85 |
| 7 | 6 | 0.300 | 6.369 | 7 to 26 | 8 to 25 | 16 / 16 | 5.18 | 3.28 |
| 8 | 7 | 0.350 | 6.428 | 9 to 21 | 9 to 21 | 15 / 15 | 2.89 | 2.19 |
| 9 | 5 | 0.318 | 6.398 | 13 to 22 | 12 to 22 | 17 / 17 | 6.63 | 6.20 |
| 10 | 6 | 0.417 | 6.403 | 11 to 18 | 10 to 18 | 14 / 14 | 7.30 | 7.53 |
| 11 | 4 | 0.350 | 6.411 | 11 to 24 | 12 to 24 | 17 / 18 | 0.88 | 2.12 |

| Figure | Replayed tap | Seeded VCO |
| --- | --- | --- |
| Quadrature error, worst of 12 (°) | 12.49 | 12.48 |
| σ of one spacing over the 12 samples (°) | 3.97 | 4.15 |
| Duty, lowest and highest (%) | 47.53 / 51.70 | 47.54 / 51.78 |
| RMS change of a spacing between the drives (°) | | 1.00 |

All twelve samples locked over their centred windows with the VCO driving, with 0.25° to 0.51° of
drift against the 1.8° limit. The VCO's own mismatch moves a spacing by 1.0° RMS, a little below the
study's 1.33° σ. It adds to the samples with small errors (sample 11 goes from 0.88° to 2.12°) and
takes from others (sample 7 from 5.18° to 3.28°), while the worst sample is set by the ILFD's ring
and latch offsets and moves by 0.01°. So at tt the VCO does not change the quadrature row today.
For a next ILFD that meets its own share, though, 1° RMS a spacing from the VCO alone is as large as
the whole 1.0° σ a spacing that the plan allows at ss with the tap included.

The VCOs of the samples landed in bands 4 to 7 at 0.30 to 0.42 V, where the sample-free VCO lands in
band 6 at 0.40 V. A first run that brought each VCO only within 2 % of 6.4 GHz (6.31 to 6.52 GHz)
gave 1.02° RMS and the same worst sample, so the result does not hang on the last fraction of a
percent of frequency.

## Results at ss

At ss the sample-free window already runs from code 8 to code 63, so the bench fails there. Every
sample with a locked centred window was still driven, and nine of the twelve reach code 63 with the
VCO as well, so those nine fail in this run too and their figures are printed for the record. All
twelve VCOs reached 6.4 GHz within 0.5 %. Five of them needed band 0 with vctrl above vdd/2 (0.35 to
0.46 V), so the run trims vctrl alone when 6.4 GHz lies beyond an end band.

| Sample | Band | vctrl (V) | VCO (GHz) | Edges, replay | Edges, VCO | Centre, replay / VCO | Error, replay (°) | Error, VCO (°) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 0 | 0 | 0.419 | 6.402 | 10 to 63 | 10 to 63 | 36 / 36 | 4.99 | 5.58 |
| 1 | 0 | 0.333 | 6.412 | 13 to 63 | 11 to 63 | 38 / 37 | 9.71 | 9.76 |
| 2 | 0 | 0.282 | 6.375 | 8 to 63 | 9 to 63 | 35 / 36 | 4.15 | 4.73 |
| 3 | 1 | 0.383 | 6.386 | 8 to 63 | 8 to 63 | 35 / 35 | 1.57 | 2.14 |
| 4 | 0 | 0.396 | 6.402 | 13 to 63 | 11 to 63 | 38 / 37 | 1.68 | 1.55 |
| 5 | 2 | 0.424 | 6.402 | 11 to 52 | 11 to 49 | 31 / 30 | 1.77 | 2.03 |
| 6 | 0 | 0.426 | 6.409 | 12 to 63 | 12 to 63 | 37 / 37 | 2.10 | 2.55 |
| 7 | 1 | 0.316 | 6.399 | 9 to 63 | 9 to 63 | 36 / 36 | 4.53 | 3.19 |
| 8 | 2 | 0.441 | 6.402 | 13 to 63 | 13 to 59 | 38 / 36 | 2.33 | 2.13 |
| 9 | 0 | 0.352 | 6.399 | 15 to 63 | 14 to 63 | 39 / 38 | 5.12 | 4.74 |
| 10 | 0 | 0.282 | 6.370 | 12 to 47 | 12 to 45 | 29 / 28 | 6.21 | 6.44 |
| 11 | 0 | 0.460 | 6.408 | 14 to 63 | 13 to 63 | 38 / 38 | 1.73 | 0.67 |

| Figure | Replayed tap | Seeded VCO |
| --- | --- | --- |
| Quadrature error, worst of 12 (°) | 9.71 | 9.76 |
| σ of one spacing over the 12 samples (°) | 3.16 | 3.26 |
| Duty, lowest and highest (%) | 47.67 / 51.66 | 47.70 / 51.74 |
| RMS change of a spacing between the drives (°) | | 0.77 |

The VCO moves a spacing by 0.77° RMS at ss, less than at tt, and again leaves the worst sample
(sample 1, the ILFD's own offsets) within 0.05°. The drift over the centred windows was 0.09° to
0.26°. The VCO's tap also moves the high edge: sample 8 is bracketed at code 59 with its own VCO,
where the replay locks up to code 63.

## What was run and what was not

The results are from `make divbuf-vco-seeded CORNER=tt` and `make divbuf-vco-seeded CORNER=ss` on
two cores. The seeded part took 1140 s of ngspice CPU at tt and 766 s at ss (`cpu_vco_seeded_s`),
on top of the bench. In these runs the centred window of the replayed bench came first after
start-up. The bench now reads the preset window first, so its own centred figures differ from the
replay column here by a few hundredths of a degree. The ff corner and the doubled divider wire were
not run with the seeded VCO.
