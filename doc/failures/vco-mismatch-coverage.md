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

Not made here, because the VCO cell is outside this work. DR-40 names the two ways: more range at
the slow end of the bank (band 0 reaches 16.2 GHz at ff, 2.5 times 6.4 GHz, so the bank has range
to spare at its fast end), or starving devices whose current moves less with a 15 mV offset (more
overdrive, or resistor degeneration). Either must be checked again with `make vco-mismatch` at
every corner.

## Run

`taskset -c 6,7 python3 benches/vco/run.py --corner ff --mismatch --build build/vco_mismatch` (the
command of `make vco-mismatch CORNER=ff`), and the same at tt and ss, recorded in the VCO mismatch
record.
