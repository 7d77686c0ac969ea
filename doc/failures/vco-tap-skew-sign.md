# VCO tap skew with a sign that meant nothing

## Symptom

The vco bench printed `vp_vn_skew_ps` from its 1 ps tap run at the 6.4 GHz landing point. At tt it
read +0.827 ps with a 1 ps step and −0.831 ps with a 2 ps step, and at ff +2.668 ps. The two edge
pairings behind it (each vp rise against the nearest vn fall, each vp fall against the nearest vn
rise) came out equal and opposite, −0.8267 and +0.8267 ps at tt, so the fifth digit chose the sign.

## Cause

The measure paired edges of opposite direction, so it read where vn falls against where vp rises.
For two signals that are exact half-period copies of each other, that distance is the amount by which
the high time falls short of half a period. Read on the same tt waveform with the measure below,
vp and vn are both high for 77.305 ps of a 156.254 ps period (49.47 % duty at their own mid-swing),
and vn's crossings sit 0.005 ps from half a period after vp's. The ±0.827 ps was therefore the duty
of the tap, the same on both phases, and not a delay between them.

## Fix

The measure now gives three quantities, each at the signal's own mid-swing level:

| Quantity | Definition |
| --- | --- |
| high time of vp (`high_p`) | mean time from a vp rise to the next vp fall |
| high time of vn (`high_n`) | the same for vn |
| vn offset (`offset`) | mean of the vn rise minus (vp rise + T/2) and the vn fall minus (vp fall + T/2) |

A delay of vn moves the offset and leaves both high times. A duty difference centred on the same
point moves only the high times. A vp whose fall alone is late by Δ reads a high-time difference of
Δ and an offset of −Δ/2, because its centre has moved by Δ/2. The measurement tests hold a known
delay of either sign, a known duty difference of either sign (also with a different swing and base on
vn), and a missing or unpaired edge, which must fail. The sign-off bench no longer prints a tap
figure. The tap is recorded under mismatch by `make vco-mismatch` (the VCO mismatch record).

## Run

`benches/vco/run.py --corner tt` before the change (its tap waveform), and the new measure on the same
waveform and on the sample-free tap of `make vco-mismatch CORNER=tt`.
