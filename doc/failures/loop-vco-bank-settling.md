# VCO frequency in the loop testbench still drifting tens of nanoseconds after the start

## Symptom

Started from its operating point in the drive top (VCO, ILFD, bias, calibration path and buffers at a
fixed vctrl), the VCO period rose from 152.0 ps to 153.95 ps over the first 6 ns at tt (band 5, vctrl
0.2816 V) and was still moving. The VCO testbench's own fixed-vctrl deck, which starts the ring with an
enable step and a kick, went the other way, from 6.388 GHz at 2 to 4 ns to 6.469 GHz at 78 ns, a 1.3 %
climb with a time constant of about 13 ns. The transistor run of the previous revision, released 10 ns
after its start, saw the same drift (DR-23).

## Cause

The band bank biases the nodes of its off switches from the bit complement through rbias, ten times
more at each level of the switch tree (20 kΩ to 20 MΩ). Through the term capacitors those nodes follow
the ring swing, and at the bottom of each swing an off switch conducts a little, so the nodes sink from
vdd to 0.45 to 0.6 V with time constants of 5 to 40 ns. The bank capacitance, and the frequency with it,
follows them. Any start from DC values therefore drifts for about 60 ns.

A consequence for the VCO testbench: its tuning rows are taken 0.3 to 1.65 ns after each vctrl step,
before the bank settles, so at tt band 5 the row sits about 1.3 % below the settled frequency. This
explains most of the 1.1 % by which the loop top's VCO ran faster than the testbench at the same vctrl
(the vco-load-match item).

## Fix

The loop testbench carries the slow nodes forward instead of simulating the 60 ns. Each drive-top run
averages every node over three windows of eight VCO cycles, and a node whose mean still moves in
shrinking steps is shifted by the geometric remainder of those steps (Aitken), by 0.1 V at most. The
next run starts from that state, held while the operating point is found. The ILFD probes, the vctrl trim and the transistor run form one
chain, and the transistor run measures the VCO's drift over the 2.5 ns before the pump is released and
fails above 0.02 % projected over its window. The fitted oscillator of the settling run is scaled to the
settled 6.4 GHz point of the drive top (1.28 % at tt).

Shifting the ring nodes as well, whose means wander a little with the ILFD phase, left an inconsistent
state: the next run stopped at its first time point with "Timestep too small" on a band input. Only a
node whose two steps both exceed 0.2 mV and point the same way is shifted now.

## Run

`python3 benches/loop/run.py --corner tt`, and the VCO testbench's fixed-vctrl deck (benches/vco/run.py)
at band 5 and 0.2816 V run for 80 ns at a 4 ps step, at tt (outside CI).
