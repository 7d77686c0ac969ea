# Divider bench stalling at a 4 ps step

**Symptom.** With the divider, its bias, six buffers and the calibration path, every run aborted with
"Timestep too small ... trouble with node en" within the first nanosecond at maximum steps of 4, 6 and
8 ps. At 3 ps most runs pass, and 7 of 155 runs of the first full tt run still stopped once. The VCO
tap deck failed the same way at 4 ps.

**Cause.** Not traced to one device, and not to the node that ngspice names. Separate bias and ILFD
enables, en tied through 1 Ω or straight to vdd (ngspice then named cal_sel), a 10 fF cap on en,
`xmu=0.4`, `itl4=100`, `gmin`, looser tolerances and `rshunt` did not move the instant of the stall,
and neither did a direct tap drive in place of the 50 Ω one. At ff, with the ILFD of resistor legs,
every run stalled at 2 ps and above and passed at 1.8 ps. There the stall went away when the output
driver and its dummy (Nout, Ndum) or the second stage were taken out of the tap and dummy buffers,
with the other four buffers removed. Those drivers are 6 and 7 fins on nodes that carry little more
than wire load (the internal dummy node holds 0.12 fF at ff), so the buffer's output stage is the
likely trigger. The ILFD testbench met a stall of the same kind at 3 ps.

**Fix.** The divider deck caps the step at 3 ps and the VCO deck at 2.5 ps. A run that reports a step
too small is run again at 0.8, 0.5 and then a third of its step, for that error alone, and the later
runs of the same search start at the step that last worked. With the redesigned buffer (output
drivers of 96 and 112 fins), 138 of 154 runs at tt needed 1.5 ps, and at ff the first lock test
stalled at 1.5 ps too and passed at 1 ps (12 s of CPU for one lock test).

Lock tests now run on a deck that holds only the buffers' input load (divbuf-cpu), without the
output stages. In a tt run of three samples all 43 lock tests ran at 3 ps. At ff three of 27 stalled
once, at codes 16, 32 and 48, all outside the window of 6 to 14. Lock tests therefore start at 3 ps
every time and keep a smaller step only within the search that needed it. The full deck, which
measures quadrature and duty, stalled at 3 and 2.4 ps at tt and at 1.5 ps at ff in every run that
stalled, so its runs start at the step of its first run.

**Run.** The code 16 lock test of `python3 benches/divbuf/run.py --corner tt`, rerun by hand at 3 to 8 ps
and with the variants above, and the code 32 lock test at ff (build/divbuf/ff_wire1/nominal/code32)
at 1.8 to 3 ps with cells taken out. The lock-test deck's figures are from
`python3 benches/divbuf/run.py --corner tt --samples 3` and `--corner ff --samples 2` (schematic).
