# VCO bank misses 4.8 GHz at ff under mismatch

## Symptom

With a seeded 15 mV delvtrand on every transistor, 4 of 12 samples at ff cannot run as slow as
4.8 GHz. Their band 15 starts at 4.87, 4.97, 5.17 and 5.23 GHz at vctrl 0.15 V, so the calibration
has no band for the 2.4 GHz rate. The plan asks for 4.8 and 6.4 GHz inside the control range in
every one of 12 samples at every corner (design review DR-40). At tt and ss every sample holds both
rates. At ss the lowest top of band 0 among the samples is 6.75 GHz.

## Cause

The sample-free bank already sits close to the limit at ff. Band 15 starts at 4.56 GHz there, 5 %
below 4.8 GHz and above the plan's nominal coverage of 4.4 GHz. Under mismatch the bottom of band 15
spreads by 6.8 % σ at ff (5.5 % at tt and 4.3 % at ss), so about a third of the samples land above
4.8 GHz. The top has more room: band 0 reaches 15.6 GHz or more in every ff sample.

## Fix

The slvt mirror footer was replaced by a resistor, which carries no threshold offset (failure note
"VCO hold range, coverage and spread"). The bottom of band 15 then spreads by 2.1 % σ at ff and
starts at 4.33 GHz in the sample-free cell, and all 12 ff samples hold 4.8 GHz, the slowest starting
band 15 at 4.41 GHz (`make vco-mismatch CORNER=ff` on 7fa52e5, VCO mismatch record).

## Run

`taskset -c 6,7 python3 benches/vco/run.py --corner ff --mismatch --build build/vco_mismatch` (the
command of `make vco-mismatch CORNER=ff`), and the same at tt and ss, recorded in the VCO mismatch
record.
