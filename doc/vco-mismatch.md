# VCO under mismatch

The VCO cell was run with 12 seeded mismatch samples at each corner, and each sample was brought
back to 6.4 GHz by band and vctrl. The record answers two questions of the design review (DR-40 and
DR-41): does the band bank still hold 4.8 and 6.4 GHz inside the control range in every sample, and
how far do the tap's high times and the vp/vn timing move. The run is outside CI and is made by
`make vco-mismatch CORNER=<corner>`. The runs recorded here are its command pinned to two cores,
`taskset -c 6,7 python3 benches/vco/run.py --corner <corner> --mismatch --build build/vco_mismatch`,
at tt, ss and ff.

## How a sample is run

Every transistor line of the testbench carries a `delvtrand` drawn with sigma_vt = 15 mV. That is
162 lines, the 128 of the VCO cell, those of the calibration path and the testbench's own enable
inverter and tap loads. The offset of a device is drawn from the sample number (0 to 11) and a hash
of its instance path, the same scheme as the divider-and-buffer bench, so a device keeps its offset
from one run to the next. The sample-free cell is run the same way and heads each table.

Each sample then goes through four steps.

1. Bands 0 and 15 are read as the sign-off bench reads every band. The bottom is the first window
   at vctrl 0.15 V and the top is read one dwell after the step to vdd − 0.15 V. f high is the top of
   band 0 and f low the bottom of band 15.
2. A rate is inside the control range when it lies between f low and f high. Only bands 0 and 15
   are read, so a gap between two inner bands of a sample would go unseen. The sample-free bands
   overlap by 6.4 % or more at every corner (VCO tuning sweep).
3. The 6.4 GHz point is guessed from a bank of equal code steps between bands 0 and 15 and then
   found with low-high-low decks, which move their two levels (two sweep steps apart) or the band
   until the landing lies in the middle half of the pair. The neighbouring band is tried when it
   should land nearer mid control, and the band nearer mid control is kept. Kvco is the slope between
   the two levels with the bank's drift taken out.
4. The tap is run for 4 ns at that band and vctrl with a 1 ps step, and the last 2 ns are measured.
   Each phase's high time is taken at its own mid-swing. The vn offset is the mean distance of vn's
   rises and falls from half a period after vp's rises and falls, so a delay of vn moves it and a duty
   difference between the phases does not (failure note "VCO tap skew with a sign that meant nothing").

At ff the default operating point failed in 11 of the 52 decks (samples 0, 1, 2, 9 and 11). Those
decks were repeated with a 10 GΩ shunt on every node, which moves the band ends of the sample-free
cell by 0.007 % or less at ff.

## Results

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| Samples with 4.8 GHz inside | 12 of 12 | 12 of 12 | 8 of 12 |
| Samples with 6.4 GHz inside | 12 of 12 | 12 of 12 | 12 of 12 |
| Lowest f high (GHz) | 10.173 | 6.748 | 15.603 |
| Highest f low (GHz) | 3.177 | 2.024 | 5.227 |
| σ of f high, of f low (%) | 3.2, 5.5 | 2.8, 4.3 | 3.4, 6.8 |
| Bands where 6.4 GHz lands | 5 to 7 | 0 and 1 | 11 to 14 |
| Kvco there, sample-free (GHz/V) | 2.945 | 2.263 | 3.571 |
| Kvco there, lowest to highest (GHz/V) | 2.47 to 3.40 | 1.92 to 2.65 | 2.91 to 4.05 |
| σ of the vp high time (ps) | 2.32 | 1.86 | 2.61 |
| σ of the vn high time (ps) | 3.03 | 2.61 | 3.23 |
| σ of the vp − vn high-time difference (ps) | 2.64 | 2.56 | 2.49 |
| σ of the vn offset (ps) | 2.44 | 1.96 | 2.73 |
| Worst vn offset (ps) | −4.42 | −3.79 | −4.94 |
| ngspice CPU of the run (s) | 321 | 262 | 639 |

The σ of each tap figure is that of its change from the sample-free cell over the 12 samples. One
picosecond is 0.64 % of duty at 6.4 GHz, and for an injection that fires on one edge of the tap it
is 1.15° of I/Q spacing.

At ff, 4 of the 12 samples start band 15 above 4.8 GHz (4.87 to 5.23 GHz), so they have no band for
the 2.4 GHz rate. That misses the coverage the plan asks for (failure note "VCO bank misses 4.8 GHz at
ff under mismatch"). At tt and ss both rates are inside in every sample. The earlier study of DR-40 found
two samples at ss that topped out at 6.25 and 6.28 GHz. With these seeds the lowest top at ss is
6.748 GHz, and f high spreads by 2.8 % σ there, so 6.4 GHz sits 2.8 σ below the
sample-free top.

Kvco at the landing spreads over −16 % to +15 % of the sample-free value at tt (−15 % to +17 % at ss,
−19 % to +13 % at ff). Part of it is the band, since samples that land in a slower band have a lower
Kvco, and the rest is the fine path's own offsets. This spread belongs in the loop-gain window of
DR-38.

The tap's high times move by 1.9 to 3.2 ps σ. The earlier study of DR-41 found 3.77 ps on vp and
2.58 ps on vn at tt with other seeds, and these seeds give 2.32 and 3.03 ps, so neither phase is the
quieter one in general. In the sample-free cell vn is the exact half-period copy of vp
(offset 0.01 ps or less, high times equal within 0.01 ps), and both phases are high for 49.5 % of
the period at tt, 50.6 % at ss and 48.3 % at ff.

The tap runs read 6.394 to 6.418 GHz, within 0.3 % of 6.4 GHz. The tap run starts the bank afresh
and is read at another time after start-up than the landing decks, and the bank is still settling
(failure note "VCO frequency in the loop testbench still drifting tens of nanoseconds after the
start").

## Samples at tt

| Sample | f low (GHz) | f high (GHz) | 4.8 GHz | 6.4 GHz | Band | vctrl (V) | Kvco (GHz/V) | f tap (GHz) | vp high (ps) | vn high (ps) | vp duty (%) | vn duty (%) | vn offset (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nominal | 2.841 | 10.512 | inside | inside | 5 | 0.2860 | 2.945 | 6.4124 | 77.16 | 77.15 | 49.48 | 49.47 | -0.01 |
| sample0 | 2.761 | 10.299 | inside | inside | 5 | 0.3427 | 2.938 | 6.4076 | 82.17 | 81.27 | 52.65 | 52.08 | +2.83 |
| sample1 | 2.974 | 10.751 | inside | inside | 6 | 0.3624 | 2.869 | 6.4129 | 77.98 | 75.62 | 50.01 | 48.50 | -3.58 |
| sample2 | 2.743 | 10.173 | inside | inside | 5 | 0.3685 | 2.881 | 6.4054 | 75.60 | 72.83 | 48.43 | 46.65 | -0.25 |
| sample3 | 2.831 | 10.489 | inside | inside | 5 | 0.2905 | 3.070 | 6.4114 | 78.83 | 75.43 | 50.54 | 48.36 | -1.46 |
| sample4 | 3.177 | 11.197 | inside | inside | 7 | 0.4254 | 2.654 | 6.4176 | 79.60 | 78.33 | 51.08 | 50.26 | +1.17 |
| sample5 | 2.824 | 10.546 | inside | inside | 5 | 0.2930 | 3.158 | 6.4092 | 76.54 | 80.02 | 49.06 | 51.29 | -1.72 |
| sample6 | 2.760 | 10.332 | inside | inside | 5 | 0.3387 | 3.088 | 6.4086 | 74.25 | 75.18 | 47.59 | 48.18 | -4.43 |
| sample7 | 2.946 | 10.729 | inside | inside | 6 | 0.3796 | 3.040 | 6.4113 | 78.37 | 74.99 | 50.25 | 48.08 | +0.13 |
| sample8 | 2.797 | 10.458 | inside | inside | 5 | 0.3026 | 3.400 | 6.4112 | 78.04 | 82.68 | 50.03 | 53.01 | -4.34 |
| sample9 | 3.174 | 11.223 | inside | inside | 7 | 0.4274 | 2.700 | 6.4170 | 78.94 | 80.08 | 50.66 | 51.39 | +2.34 |
| sample10 | 2.848 | 10.544 | inside | inside | 5 | 0.2790 | 3.033 | 6.4133 | 74.83 | 76.42 | 47.99 | 49.01 | +0.76 |
| sample11 | 3.056 | 10.935 | inside | inside | 6 | 0.3174 | 2.470 | 6.4124 | 75.15 | 75.52 | 48.19 | 48.43 | -0.42 |

## Samples at ss

| Sample | f low (GHz) | f high (GHz) | 4.8 GHz | 6.4 GHz | Band | vctrl (V) | Kvco (GHz/V) | f tap (GHz) | vp high (ps) | vn high (ps) | vp duty (%) | vn duty (%) | vn offset (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nominal | 1.837 | 6.929 | inside | inside | 0 | 0.3027 | 2.263 | 6.4036 | 79.04 | 79.03 | 50.61 | 50.61 | -0.00 |
| sample0 | 1.802 | 6.814 | inside | inside | 0 | 0.3527 | 2.403 | 6.4019 | 83.03 | 81.82 | 53.16 | 52.38 | +2.40 |
| sample1 | 1.890 | 7.022 | inside | inside | 0 | 0.2341 | 2.078 | 6.4063 | 79.79 | 77.33 | 51.12 | 49.54 | -2.72 |
| sample2 | 1.792 | 6.748 | inside | inside | 0 | 0.3768 | 2.404 | 6.4022 | 77.47 | 75.94 | 49.60 | 48.62 | -0.35 |
| sample3 | 1.829 | 6.906 | inside | inside | 0 | 0.3119 | 2.373 | 6.4039 | 81.14 | 77.18 | 51.96 | 49.43 | -0.98 |
| sample4 | 2.005 | 7.306 | inside | inside | 1 | 0.2956 | 2.007 | 6.4105 | 81.14 | 79.01 | 52.02 | 50.65 | +1.02 |
| sample5 | 1.846 | 6.981 | inside | inside | 0 | 0.2907 | 2.338 | 6.4035 | 78.46 | 81.36 | 50.24 | 52.10 | -1.05 |
| sample6 | 1.806 | 6.834 | inside | inside | 0 | 0.3468 | 2.469 | 6.4021 | 76.66 | 76.93 | 49.08 | 49.25 | -3.80 |
| sample7 | 1.887 | 7.026 | inside | inside | 0 | 0.2452 | 2.078 | 6.4065 | 79.76 | 76.91 | 51.10 | 49.27 | +0.10 |
| sample8 | 1.815 | 6.899 | inside | inside | 0 | 0.3183 | 2.645 | 6.4052 | 79.22 | 83.92 | 50.74 | 53.75 | -3.27 |
| sample9 | 2.024 | 7.364 | inside | inside | 1 | 0.2699 | 1.924 | 6.4111 | 80.01 | 81.90 | 51.30 | 52.51 | +1.87 |
| sample10 | 1.848 | 6.956 | inside | inside | 0 | 0.2905 | 2.270 | 6.4041 | 77.73 | 78.64 | 49.78 | 50.36 | +0.72 |
| sample11 | 1.950 | 7.175 | inside | inside | 1 | 0.3658 | 2.291 | 6.4105 | 77.57 | 76.91 | 49.73 | 49.30 | -0.14 |

## Samples at ff

| Sample | f low (GHz) | f high (GHz) | 4.8 GHz | 6.4 GHz | Band | vctrl (V) | Kvco (GHz/V) | f tap (GHz) | vp high (ps) | vn high (ps) | vp duty (%) | vn duty (%) | vn offset (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nominal | 4.563 | 16.161 | inside | inside | 12 | 0.3342 | 3.571 | 6.3982 | 75.49 | 75.49 | 48.30 | 48.30 | -0.00 |
| sample0 | 4.399 | 15.818 | inside | inside | 12 | 0.3914 | 3.568 | 6.3935 | 81.30 | 80.49 | 51.98 | 51.46 | +3.15 |
| sample1 | 4.867 | 16.629 | outside | inside | 13 | 0.3817 | 3.280 | 6.4011 | 76.89 | 74.54 | 49.22 | 47.72 | -3.84 |
| sample2 | 4.362 | 15.603 | inside | inside | 11 | 0.3127 | 3.213 | 6.4062 | 73.39 | 70.53 | 47.01 | 45.18 | -0.04 |
| sample3 | 4.553 | 16.146 | inside | inside | 12 | 0.3338 | 3.721 | 6.4002 | 76.80 | 74.04 | 49.15 | 47.39 | -1.64 |
| sample4 | 5.227 | 17.292 | outside | inside | 14 | 0.4071 | 2.908 | 6.3983 | 78.63 | 77.83 | 50.31 | 49.80 | +1.42 |
| sample5 | 4.485 | 16.147 | inside | inside | 12 | 0.3497 | 3.972 | 6.3948 | 75.13 | 78.50 | 48.04 | 50.20 | -2.08 |
| sample6 | 4.384 | 15.878 | inside | inside | 12 | 0.3876 | 3.827 | 6.3940 | 72.98 | 73.92 | 46.66 | 47.27 | -4.65 |
| sample7 | 4.778 | 16.563 | inside | inside | 13 | 0.4043 | 3.571 | 6.3999 | 77.34 | 73.81 | 49.50 | 47.24 | +0.43 |
| sample8 | 4.483 | 16.071 | inside | inside | 12 | 0.3454 | 4.050 | 6.4050 | 77.16 | 81.25 | 49.42 | 52.04 | -4.95 |
| sample9 | 5.170 | 17.274 | outside | inside | 14 | 0.4232 | 3.010 | 6.3991 | 78.09 | 78.84 | 49.97 | 50.45 | +2.79 |
| sample10 | 4.558 | 16.199 | inside | inside | 12 | 0.3308 | 3.706 | 6.3994 | 72.81 | 74.70 | 46.60 | 47.80 | +0.77 |
| sample11 | 4.973 | 16.837 | outside | inside | 13 | 0.3540 | 2.994 | 6.3942 | 73.82 | 74.38 | 47.20 | 47.56 | -0.65 |
