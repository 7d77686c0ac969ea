# Output buffer duty following the shape of the drive

**Symptom.** A candidate with one weak latch (7 fins against 14-fin third-stage inverters) and the
output taken from the dn side met 49.5 % duty with the symmetric testbench drive, but at tt and
3.2 GHz gave 51.5 % with a slow-rising drive (3 PMOS and 12 NMOS fins in the driver), 46.2 % with a
slow-falling one, 51.3 % with 0 to 0.45 V and 47.7 % with 0.25 to 0.70 V.

**Cause.** Each first stage switches where its input crosses its own mean, so on its own its duty is
the fraction of the period its input spends above the mean, which differs from 50 % when the rise and
fall differ. The two inputs are mirror images, so an output that weighs both equally keeps 50 %
whatever the shape. A weak latch lets the side that drives the output dominate (about 70 % of the
first-stage shift came from one side).

**Fix.** Two weak latches in series (the second and third stages), 60 % and 45 % of their stages.
Each pulls the weights toward equal, so the present cell stays within 49.7 % to 50.3 % over the eight
testbench drives at tt, at 2.4 and 3.2 GHz, and its edge sigma is lower than the one-latch version's
(0.47 against 0.53 and 0.58 ps in the same exploration sweep). A single latch as strong as its stage also
evens the duty (49.7 % to 50.0 %) but adds its own offset, 0.58 ps against 0.50 ps.

**Run.** duty.py and sweep.py in build/outbuf/explore at tt (candidates l3a, v5 and w1); the present
cell's figures over the drives come from `python3 benches/outbuf/run.py --corner tt --drive NAME`.
