# Transistor loop run counted 159 VCO cycles in ten reference cycles at ff

## Symptom

The ten-cycle transistor run at ff started 120 ps from lock and corrected to 26.5 ps as expected, but
`count_error` read 1. Every single cycle held 15.92 to 15.96 VCO cycles, which rounds to 16, while the
whole window held 159.4.

## Cause

Taking 94 ps out of the fb phase takes 0.6 of a VCO cycle out of the VCO phase against ref, so one
reference cycle really held 15 VCO edges. With the 120 ps start the correction inside the window could
pass half a VCO period (78 ps at 6.4 GHz), and the count then saw it.

## Fix

The transistor run then started 40 ps from lock, under half a VCO period even with the 0.1 % frequency
trim tolerance added over ten cycles. It now starts 20 ps from its static offset, with a 0.02 % trim
tolerance. The settling run still starts more than 100 ps from lock for the start-error row.

## Run

`python3 benches/loop/run.py --corner ff` on the revision before the fix (outside CI).
