# 4.8 GHz below the slowest band at ff once the bank is offset

## Symptom

At ff the model's cold start at 2.4 GHz locked in every case but one. With every band's frequency raised
by three quarters of a band step, the search kept band 15 and the loop locked with vctrl at 0.1496 V,
below the control range, and the model asserted for the rest of the run.

## Cause

At ff the search already keeps band 15, the slowest band, for 4.8 GHz, and the unshifted landing sits at
0.224 V. The bottom of band 15 at 0.15 V lies about 5 % below 4.8 GHz, less than three quarters of a
step (about 6 %), so a bank that runs that much faster cannot reach 4.8 GHz inside the control range.

## Fix

None in the model bench, which keeps the case and fails at ff. The slow end of the bank needs more room
at ff (a slower band 15, or a higher 2.4 GHz landing), which is the VCO's cell.

## Run

`python3 benches/model/run.py --corner ff` at 1bbf534, case `corner_offset75_rate0`.
