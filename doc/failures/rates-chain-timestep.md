# Chain run stalling on a tiny step above 2 ps

**Symptom.** The rates deck (bias, VCO, ILFD, six buffers, calibration path and divider at a held
vctrl) stopped with "Timestep too small ... trouble with node en_vco" at every maximum step above
2 ps at tt: at 2.5 ps and 3 ps (0.12 to 1.0 ns into the run, 3.2 GHz), and at 2.5, 3 and 4.2 ps
at 2.4 GHz, where 4.2 ps is 50 steps a VCO cycle. At ff every run stalled at 1.5 ps (0.22 to 0.74 ns)
and went through at 1.2 ps and at 1 ps. A stalled run spent 2 to 13 CPU seconds before it stopped.

**Cause.** Not traced to a circuit fault. Driving en_vco through 1 Ω or a kit-sized inverter, starting
the VCO from a low enable, a 10 fF cap on en_vco, a slower or no start-up kick, starting both rings
from `.ic` instead of the kicks and `xmu = 0.4` all stalled as well, so the node that ngspice names is
not the one in trouble. At tt and 3 ps the run went through its first nanosecond with the ILFD disabled,
and its first 1.2 ns with all six buffers cut to their input stages (coupling capacitors, self-bias resistors, first
stage and second-stage gates). With the four output buffers whole, or the tap buffer whole, it
stalled again. The running ILFD together with a buffer's output stages is therefore the trigger, as
the divider-and-buffer bench found for its quadrature deck (failure note "Divider bench stalling at
a 4 ps step").

**Fix.** None in the bench that keeps the chain whole. The chain runs at 2 ps at tt and ss and at
1.2 ps at ff, and a stalled run is repeated at 1.5 ps (0.8 ps at ff). The VCO decks, which hold no
ILFD or buffer, run at 50 steps a cycle of the band's expected frequency. The dummy buffer, which
only loads Q as the tap buffer loads I, keeps its input stage alone, as in the divider-and-buffer
bench.

**Cost.** At tt the chain costs 5.3 CPU seconds a simulated nanosecond at 2 ps (27.4 s for the
5.15 ns run at 3.2 GHz, 0.6 s of it the operating point), and at ff 9.3 s at 1.2 ps (45 s for
4.84 ns), so the ff run is over the bench's share of 100 s (Rates bench, Results).

**Run.** Copies of the chain deck of `python3 benches/rates/run.py --corner tt` and `--corner ff`,
run by hand for 1 to 6 ns with each change (outside CI), and the bench at ff with a first step of
1.5 ps, where all three chain runs stalled and ran again at 1 ps (256 CPU s).
