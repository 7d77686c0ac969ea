# ILFD unlocked in the transistor loop at the code its own testbench centred

## Symptom

The first all-transistor loop run at tt, with the ILFD at code 27 (the centre of the lock edges 19 and
36 that the ILFD testbench found at 6.4 GHz), never divided cleanly. The I output periods wandered from
210 ps to 292 ps instead of 312.5 ps, fb ran at the wrong rate and the loop slipped (count error 1,
correction of the wrong sign). A probe run of the same deck happened to lock, so the failure depended
on the start-up transient.

## Cause

The ILFD testbench drives the injectors rail to rail through kit inverters. The real VCO tap is the
output of a footer-starved ring, so it swings from the ring's virtual ground (about 0.25 V at tt) to
vdd. The injector gate then never falls below 0.25 V, the injector keeps conducting, and the ring's
free-running frequency and lock window move down in code. Code 27 sat outside the real window.

## Fix

The loop testbench finds the lock edges with the transistor VCO driving the ILFD inside the loop top,
first with the pump held. It now probes on a smaller deck, the loop top without PFD, pump, divider and
calibration path, with vctrl held from a source and each buffer cut to its first stage, which is all
the ILFD outputs see. A binary search finds a locked code, and halvings then place each edge to within
four codes. The vctrl trim that follows runs in the loop top with every buffer and fails if the ILFD
does not lock there. With the VCO drive, codes 14 and 20 locked and 27 did not on that revision. The ILFD testbench's own drive is still rail to rail, so its edges are
not the loop's. It stands on the pending list until its drive copies the VCO tap.

## Run

`python3 benches/loop/run.py --corner tt`, and single-code probes of the loop top with codes 14, 20 and
27 at tt (outside CI).

The probe deck was compared with the drive top at tt (band 5, vctrl 0.2816 V) on the cells with the
new pump: codes 7 and 23 failed to lock on both, and 11 and 19 locked on both. Those probes took about
15 CPU seconds each on the probe deck and 32 to 60 s on the drive top, by machine load.
