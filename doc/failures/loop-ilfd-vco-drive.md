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
with the pump held (a coarse scan every sixth code, then three halvings per edge). With the VCO drive, codes
14 and 20 lock and 27 does not. The ILFD testbench's own drive is still rail to rail, so its edges are
not the loop's. It stands on the pending list until its drive copies the VCO tap.

## Run

`python3 benches/loop/run.py --corner tt`, and single-code probes of the loop top with codes 14, 20 and
27 at tt (outside CI).
