# Loop testbench over its CPU budget

## Symptom

At tt the loop testbench used 1453 CPU seconds with a 0.25 µs settling run and 1711 s with the 0.4 µs
run of the previous round, against 900 s a corner. By part (0.25 µs run): VCO 67 s, ILFD probes 367 s,
vctrl trim 176 s, settling run 393 s, transistor run 448 s.

## Cause

Every part is bound by its maximum step. The ILFD probes and the trim run the drive top (about 320
devices) at 2.5 and 2 ps, the settling run holds the pump, PFD and bias at 2 ps for 0.2 to 0.4 µs (see
`loop-settling-timestep.md`), and the transistor run holds about 450 devices for 34 ns. The CPU time
of one run also grows with the load of the machine. The same ILFD probe took 32.5 s alone and about
60 s with six other ngspice runs beside it.

## Fix

The ILFD probes run on a deck without PFD, pump, divider and calibration path, with each buffer cut
to its first stage (see `loop-ilfd-vco-drive.md`), and the settling run is 0.2 µs long. Its last 20
cycles no longer decide the lock figure, because the static offset now enters that figure directly
(see `loop-pump-soft-zone.md`). A shorter settling run does not work: at ss the cycle charge first
changed sign 151 ns after the start.

With both changes the bench took 1090 s at tt (VCO 80 s, ILFD probes 93 s, trim 183 s, settling run
335 s, transistor run 398 s) and 904 s at ss, each beside five to six other ngspice runs. The final
runs, two at a time, took 1169 s at tt, 1021 s at ss, 1023 s at tt with the doubled wire and 2256 s
at ff, where the settling and transistor runs both stalled and ran again at half the step (see
`loop-ff-timestep.md`). The budget is not met at any corner. The trim, the settling run and the
transistor run are each bound by the maximum step, and what is left to cut is the length of the runs
that the figures need.

## With the pump's idle capacitor

The pump now settles the loop within about 70 ns (`loop-pump-soft-zone.md`), so the settling run is
0.15 µs long. Cut to 150 ns, the 0.2 µs runs at tt, ss and ff gave the same static offset, start error
and correction figures, and their largest error over the last 20 cycles rose from 0.8 to 2.5 ps at
tt, fell from 2.1 to 1.5 ps at ss and rose from 1.4 to 4.5 ps at ff, below the static offset or the
transistor run's error at every corner, so no lock figure moved. The transistor run at ff uses a
1.2 ps step, which avoids the stall at 1.5 ps and the retry at 0.75 ps (`loop-ff-timestep.md`). With
both changes the ff bench took 1635 s (settling run 481 s, transistor run 742 s) beside about sixteen
other ngspice runs on eight cores, against 1844 s (353 s and 1120 s) for the run before them, which
had fewer runs beside it.

## Run

`python3 benches/loop/run.py --corner tt` before and after the changes, and `--corner ss` after them,
on the cells before the last ILFD revision, and the final runs at tt, ss, ff and tt with
`--wire-div 2` on the last cells (outside CI).
