# Drive top and transistor loop stopped on a tiny step at ff

## Symptom

At ff every drive-top run of the loop testbench (VCO, ILFD, buffers, calibration path, bias and
filter) stopped with "Timestep too small" at a 2 ps maximum step, on the band input band0, for example
at 0.45 ns in the first trim run. The transistor run stopped the same way at 2.09 ns on ref. The
runs went through on their retry at half the step, which doubled their CPU (the ff bench took 1481 s).

## Cause

Not traced to a circuit fault. A 1 kΩ or 100 Ω band source instead of 10 kΩ, or 20 fF on each band
input, moved the stop later but did not remove it. A 1.5 ps step ran through (3343 time points for
5 ns, against 5009 at 1 ps). The VCO testbench alone runs at ff with its own 3 ps cap.

## Fix

At ff the decks that hold the VCO run at 1.5 ps (the ILFD probes at 1.9 ps), and the retry at half
the step stays for any other stop.

## Run

`python3 benches/loop/run.py --corner ff` on the cells of the last revision, and copies of its first
trim deck at 2, 1.5 and 1 ps and with the band source changes (outside CI).

## With the new charge pump

On the cells with the new pump, the ff settling run stopped the same way at its 2 ps step, at 118.5 ns
during a ref edge ("trouble with node ref", after 196 CPU seconds), and went through on its retry at
1 ps. The transistor run stopped at 1.5 ps and went through at 0.75 ps. The whole ff bench then took
2027 CPU seconds, 670 s of them in the settling run and 1025 s in the transistor run. A copy of the
settling deck at 1.5 ps ran through in 393 s. The steps were not changed for the final runs, and the
final ff run stalled in both places again (settling run 818 s, transistor run 1012 s, 2256 s in all),
so a 1.5 ps settling step at ff is still to be tried in the bench itself.

Run: `python3 benches/loop/run.py --corner ff` on the cells before the last ILFD revision and on the
last cells, and copies of its settling deck at 2 and 1.5 ps (outside CI).

## With the pump's idle capacitor

The ff settling run went through at 2 ps. The transistor run stalled again at 1.5 ps, at 0.28 ns on
ref while ref was still quiet, and took 1120 s with its retry at 0.75 ps. With the same deck, 1 fF on
ref did not move the stall, xmu = 0.4 moved it to 0.83 ns, and a 1.2 ps step ran the whole 30 ns in
576 s. Its figures differed from the 0.75 ps run by 0.5 ps at the start (−13.73 against −14.23 ps)
and 1.6 ps at the end (2.45 against 0.84 ps), with the same count, power and correction. The
transistor run at ff now uses 1.2 ps, and the retry at half the step stays.

Run: `python3 benches/loop/run.py --corner ff` on the cells with the idle capacitor, copies of its
transistor deck run for 3 ns at 1.5, 1.2 and 1 ps and with the changes above, and the whole deck at
1.2 ps (outside CI).

## Every deck with the VCO at 1.2 ps

At ff the drive top's trim runs and the transistor run's hold run still stalled at 1.5 ps and each
ran again at 0.75 ps, so every one of them cost two runs (the trim 108 CPU seconds for two runs, the
hold run about 60 s). A copy of the first trim deck ran its 5 ns through at 1.2 ps in 21 s. Every deck
that holds the VCO at ff (trim, hold and transistor runs, and the divider's rest run) now starts at
1.2 ps, and the ILFD probes keep 1.875 ps. The trim, the hold run and the transistor run then also run
at one step. The VCO's simulated frequency moves with the step: the hold run at 0.75 ps read
+0.0042 % while the transistor run at 1.2 ps, from the same state, read −0.0058 %.

At tt a copy of the transistor run at 2.5 ps stalled at 0.15 ns on ref, so tt keeps 2 ps.

Run: `python3 benches/loop/run.py --corner ff` before and after the change, a copy of its first trim
deck at 1.2 ps, and a copy of the tt transistor deck at 2.5 ps (outside CI).

## With the clearing PFD

With the clear input in the PFD, the ff settling run stalled again at its 2 ps step, at 111.0 ns on a
ref edge ("trouble with node ref"), and its retry at 1 ps took the bench's settling run to 615 CPU
seconds and the whole ff bench to 1227 s. The same deck with the PFD before the change ran through
at 2 ps. Copies of the deck ran through at 1.8 ps (213 s) and 1.5 ps (242 s). The ff settling run
now starts at 1.5 ps. The step, not the PFD, moves the figures: at 1.5 ps the static offset is
5.608 ps with either PFD, against 5.389 ps for the old PFD at 2 ps and 5.589 ps for the new one at
1 ps, so the ff lock figure reads about 0.2 ps higher than before.

Run: `python3 benches/loop/run.py --corner ff` before and after the clear, and copies of its
settling deck at 2, 1.8 and 1.5 ps with each PFD (outside CI).
