# VCO under mismatch

The VCO cell was run with 12 seeded mismatch samples at each corner, and each sample was brought
back to 6.4 GHz by band and vctrl. The record answers three questions of the design review (DR-40
and DR-41): does the band bank still hold 4.8 and 6.4 GHz inside the control range in every sample,
how far does the local Kvco at the landing move, and how far do the tap's high times and the vp/vn
timing move. The run is outside CI and is made by `make vco-mismatch CORNER=<corner>`. The runs
recorded here are its command pinned to three cores,
`taskset -c 2,3,4 python3 benches/vco/run.py --corner <corner> --mismatch --build build/vco_mismatch`,
at tt, ss and ff on the cell of 7fa52e5, whose ring is starved through a footer resistor.

## How a sample is run

Every transistor line of the testbench carries a `delvtrand` drawn with sigma_vt = 15 mV. That is
every transistor of the VCO cell, those of the calibration path and the testbench's own enable
inverter and tap loads. The offset of a device is drawn from the sample number (0 to 11) and a hash
of its instance path, the same scheme as the divider-and-buffer bench, so a device keeps its offset
from one run to the next. The sample-free cell is run the same way and heads each table.

Each sample then goes through four steps.

1. Bands 0 and 15 are read as the sign-off bench reads every band. The bottom is the first window
   at vctrl 0.15 V and the top is read one dwell after the step to vdd − 0.15 V. f high is the top of
   band 0 and f low the bottom of band 15.
2. A rate is inside the control range when it lies between f low and f high. Only bands 0 and 15
   are read, so a gap between two inner bands of a sample would go unseen. The sample-free bands
   overlap by 7.4 % or more at every corner (vco bench).
3. The 6.4 GHz point is guessed from a bank of equal code steps between bands 0 and 15 and then
   found with low-high-low decks, which move their two levels (two sweep steps apart) or the band
   until the landing lies in the middle half of the pair. The neighbouring band is tried when it
   should land nearer mid control, and the band nearer mid control is kept. Kvco is the slope between
   the two levels with the bank's drift taken out, and "Kvco over nominal" divides it by the
   sample-free cell's.
4. The tap is run for 4 ns at that band and vctrl with a 1 ps step, and the last 2 ns are measured.
   Each phase's high time is taken at its own mid-swing. The vn offset is the mean distance of vn's
   rises and falls from half a period after vp's rises and falls, so a delay of vn moves it and a duty
   difference between the phases does not (failure note "VCO tap skew with a sign that meant nothing").

At ff the default operating point failed in 9 decks (samples 0, 1, 9 and 11). Those decks were
repeated with a 10 GΩ shunt on every node. At tt one deck (sample 2, band ends) failed with gmin
stepping skipped and passed with the default order.

## Results

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| Samples with 4.8 GHz inside | 12 of 12 | 12 of 12 | 12 of 12 |
| Samples with 6.4 GHz inside | 12 of 12 | 12 of 12 | 12 of 12 |
| Lowest f high (GHz) | 10.311 | 6.906 | 15.720 |
| Highest f low (GHz) | 2.832 | 1.899 | 4.406 |
| σ of f high, of f low (%) | 1.2, 1.8 | 1.2, 1.6 | 1.2, 2.1 |
| Bands where 6.4 GHz lands | 5 and 6 | 0 and 1 | 11 and 12 |
| Kvco there, sample-free (GHz/V) | 3.406 | 2.410 | 4.325 |
| Kvco there, lowest to highest (GHz/V) | 2.94 to 4.09 | 2.17 to 2.96 | 3.63 to 5.02 |
| Kvco there over the sample-free cell, lowest and highest | 0.864, 1.200 | 0.899, 1.227 | 0.840, 1.162 |
| σ of the vp high time (ps) | 2.33 | 1.90 | 2.56 |
| σ of the vn high time (ps) | 3.01 | 2.56 | 3.25 |
| σ of the vp − vn high-time difference (ps) | 2.61 | 2.55 | 2.50 |
| σ of the vn offset (ps) | 2.49 | 1.96 | 2.87 |
| Worst vn offset (ps) | −4.42 | −3.80 | −4.87 |
| ngspice CPU of the run (s) | 398 | 367 | 645 |

The σ of each tap figure is that of its change from the sample-free cell over the 12 samples. One
picosecond is 0.64 % of duty at 6.4 GHz, and for an injection that fires on one edge of the tap it
is 1.15° of I/Q spacing.

Every sample holds both rates at every corner. The bottom of band 15 spreads by 2.1 % σ at ff, down
from 6.8 % with the slvt mirror footer, because the footer resistor carries no threshold offset and
the mirror pair carried most of the spread (failure note "VCO hold range, coverage and spread"). The
slowest ff sample starts band 15 at 4.41 GHz, 8 % below 4.8 GHz, and the lowest top of band 0 at ss
is 6.91 GHz, 8 % above 6.4 GHz.

The local Kvco at the landing spreads over −14 % to +20 % of the sample-free value at tt (−10 % to
+23 % at ss, −16 % to +16 % at ff), about as wide as with the mirror footer (−19 % to +17 % over the
three corners). This spread belongs in the loop-gain window of DR-38, so its lowest and highest ratio at
each corner are copied into `benches/model/vco_mismatch.txt`, which the model bench reads for its
mismatch cases.

The tap's high times move by 1.9 to 3.3 ps σ, the same as with the mirror footer within the scatter
of 12 samples, because they come from the ring's own devices, which are unchanged. In the sample-free
cell vn is the exact half-period copy of vp (offset 0.01 ps or less, high times equal within 0.01 ps),
and both phases are high for 49.5 % of the period at tt, 50.6 % at ss and 48.3 % at ff.

The tap runs read 6.391 to 6.413 GHz, within 0.2 % of 6.4 GHz. The tap run starts the bank afresh
and is read at another time after start-up than the landing decks, and the bank is still settling
(failure note "VCO frequency in the loop testbench still drifting tens of nanoseconds after the
start").

## Samples at tt

| Sample | f low (GHz) | f high (GHz) | 4.8 GHz | 6.4 GHz | Band | vctrl (V) | Kvco (GHz/V) | Kvco over nominal | f tap (GHz) | vp high (ps) | vn high (ps) | vp duty (%) | vn duty (%) | vn offset (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nominal | 2.773 | 10.516 | inside | inside | 5 | 0.3115 | 3.406 | 1.000 | 6.4086 | 77.21 | 77.20 | 49.48 | 49.48 | -0.01 |
| sample0 | 2.746 | 10.397 | inside | inside | 5 | 0.3335 | 3.223 | 0.946 | 6.4087 | 82.04 | 81.29 | 52.58 | 52.10 | +2.80 |
| sample1 | 2.700 | 10.360 | inside | inside | 5 | 0.3445 | 3.797 | 1.115 | 6.4095 | 78.17 | 75.28 | 50.11 | 48.25 | -3.86 |
| sample2 | 2.758 | 10.331 | inside | inside | 5 | 0.3383 | 2.943 | 0.864 | 6.4070 | 75.05 | 73.34 | 48.09 | 46.99 | -0.26 |
| sample3 | 2.731 | 10.431 | inside | inside | 5 | 0.3319 | 3.664 | 1.076 | 6.4094 | 79.10 | 75.29 | 50.70 | 48.26 | -1.49 |
| sample4 | 2.797 | 10.602 | inside | inside | 5 | 0.2961 | 3.426 | 1.006 | 6.4103 | 79.78 | 77.93 | 51.14 | 49.96 | +1.36 |
| sample5 | 2.760 | 10.563 | inside | inside | 5 | 0.3144 | 3.670 | 1.078 | 6.4067 | 76.79 | 79.84 | 49.20 | 51.16 | -1.72 |
| sample6 | 2.681 | 10.311 | inside | inside | 5 | 0.3634 | 3.713 | 1.090 | 6.4063 | 74.45 | 75.06 | 47.70 | 48.09 | -4.43 |
| sample7 | 2.660 | 10.323 | inside | inside | 5 | 0.3661 | 4.087 | 1.200 | 6.4059 | 78.33 | 74.42 | 50.18 | 47.67 | +0.10 |
| sample8 | 2.758 | 10.522 | inside | inside | 5 | 0.3087 | 3.846 | 1.129 | 6.4104 | 78.19 | 82.42 | 50.13 | 52.84 | -4.28 |
| sample9 | 2.832 | 10.695 | inside | inside | 6 | 0.4140 | 3.668 | 1.077 | 6.4125 | 78.81 | 80.03 | 50.54 | 51.32 | +2.54 |
| sample10 | 2.754 | 10.496 | inside | inside | 5 | 0.3187 | 3.569 | 1.048 | 6.4087 | 74.90 | 76.44 | 48.00 | 48.99 | +0.75 |
| sample11 | 2.799 | 10.565 | inside | inside | 5 | 0.2990 | 3.247 | 0.953 | 6.4114 | 75.12 | 74.92 | 48.16 | 48.03 | -0.42 |

## Samples at ss

| Sample | f low (GHz) | f high (GHz) | 4.8 GHz | 6.4 GHz | Band | vctrl (V) | Kvco (GHz/V) | Kvco over nominal | f tap (GHz) | vp high (ps) | vn high (ps) | vp duty (%) | vn duty (%) | vn offset (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nominal | 1.853 | 7.032 | inside | inside | 0 | 0.2833 | 2.410 | 1.000 | 6.4043 | 79.03 | 79.03 | 50.61 | 50.61 | -0.00 |
| sample0 | 1.847 | 6.979 | inside | inside | 0 | 0.2970 | 2.305 | 0.957 | 6.4039 | 82.95 | 81.78 | 53.12 | 52.37 | +2.38 |
| sample1 | 1.807 | 6.919 | inside | inside | 0 | 0.3272 | 2.783 | 1.155 | 6.4035 | 79.91 | 77.31 | 51.17 | 49.50 | -2.76 |
| sample2 | 1.849 | 6.937 | inside | inside | 0 | 0.3045 | 2.167 | 0.899 | 6.4036 | 77.11 | 76.26 | 49.38 | 48.83 | -0.35 |
| sample3 | 1.832 | 6.983 | inside | inside | 0 | 0.3052 | 2.587 | 1.074 | 6.4034 | 81.26 | 77.14 | 52.03 | 49.39 | -1.02 |
| sample4 | 1.866 | 7.081 | inside | inside | 0 | 0.2678 | 2.402 | 0.997 | 6.4051 | 81.36 | 78.94 | 52.11 | 50.56 | +1.02 |
| sample5 | 1.856 | 7.075 | inside | inside | 0 | 0.2786 | 2.548 | 1.057 | 6.4031 | 78.57 | 81.27 | 50.31 | 52.04 | -1.06 |
| sample6 | 1.817 | 6.929 | inside | inside | 0 | 0.3287 | 2.609 | 1.082 | 6.4017 | 76.75 | 76.86 | 49.14 | 49.21 | -3.80 |
| sample7 | 1.793 | 6.906 | inside | inside | 0 | 0.3442 | 2.958 | 1.227 | 6.4018 | 79.97 | 76.81 | 51.20 | 49.17 | +0.08 |
| sample8 | 1.850 | 7.047 | inside | inside | 0 | 0.2793 | 2.717 | 1.127 | 6.4036 | 79.34 | 83.76 | 50.81 | 53.64 | -3.24 |
| sample9 | 1.899 | 7.168 | inside | inside | 1 | 0.3945 | 2.920 | 1.212 | 6.4109 | 80.06 | 81.87 | 51.33 | 52.49 | +1.90 |
| sample10 | 1.851 | 7.032 | inside | inside | 0 | 0.2858 | 2.480 | 1.029 | 6.4041 | 77.70 | 78.67 | 49.76 | 50.38 | +0.70 |
| sample11 | 1.868 | 7.067 | inside | inside | 0 | 0.2673 | 2.299 | 0.954 | 6.4054 | 77.65 | 76.71 | 49.74 | 49.14 | -0.19 |

## Samples at ff

| Sample | f low (GHz) | f high (GHz) | 4.8 GHz | 6.4 GHz | Band | vctrl (V) | Kvco (GHz/V) | Kvco over nominal | f tap (GHz) | vp high (ps) | vn high (ps) | vp duty (%) | vn duty (%) | vn offset (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nominal | 4.333 | 16.063 | inside | inside | 12 | 0.3769 | 4.325 | 1.000 | 6.3969 | 75.53 | 75.53 | 48.32 | 48.32 | -0.00 |
| sample0 | 4.261 | 15.861 | inside | inside | 11 | 0.3177 | 4.061 | 0.939 | 6.4035 | 80.92 | 80.45 | 51.82 | 51.52 | +3.23 |
| sample1 | 4.213 | 15.852 | inside | inside | 11 | 0.3223 | 4.774 | 1.104 | 6.3994 | 76.77 | 73.45 | 49.13 | 47.01 | -4.39 |
| sample2 | 4.295 | 15.758 | inside | inside | 11 | 0.3160 | 3.633 | 0.840 | 6.4061 | 72.85 | 71.13 | 46.67 | 45.57 | -0.01 |
| sample3 | 4.246 | 15.924 | inside | inside | 12 | 0.3935 | 4.503 | 1.041 | 6.4024 | 77.07 | 73.77 | 49.35 | 47.23 | -1.64 |
| sample4 | 4.379 | 16.190 | inside | inside | 12 | 0.3621 | 4.372 | 1.011 | 6.3960 | 78.42 | 76.88 | 50.16 | 49.17 | +1.72 |
| sample5 | 4.281 | 16.110 | inside | inside | 12 | 0.3801 | 4.745 | 1.097 | 6.3969 | 75.33 | 78.24 | 48.19 | 50.05 | -2.06 |
| sample6 | 4.122 | 15.720 | inside | inside | 11 | 0.3502 | 4.535 | 1.049 | 6.3919 | 72.74 | 73.45 | 46.50 | 46.95 | -4.65 |
| sample7 | 4.113 | 15.775 | inside | inside | 11 | 0.3468 | 5.025 | 1.162 | 6.3911 | 76.53 | 72.43 | 48.91 | 46.29 | +0.38 |
| sample8 | 4.292 | 16.040 | inside | inside | 12 | 0.3727 | 4.620 | 1.068 | 6.4083 | 77.23 | 80.97 | 49.49 | 51.89 | -4.87 |
| sample9 | 4.406 | 16.309 | inside | inside | 12 | 0.3539 | 4.248 | 0.982 | 6.3947 | 77.47 | 78.23 | 49.54 | 50.02 | +3.33 |
| sample10 | 4.273 | 16.014 | inside | inside | 12 | 0.3856 | 4.498 | 1.040 | 6.4001 | 72.87 | 74.63 | 46.64 | 47.76 | +0.78 |
| sample11 | 4.380 | 16.128 | inside | inside | 12 | 0.3684 | 4.162 | 0.962 | 6.3936 | 73.60 | 73.48 | 47.06 | 46.98 | -0.67 |
