# Slow beat read as lock at a sample's centre

**Symptom.** The design review (DR-32) found that the bench's quadrature window read a steady beat of
up to 0.66 % as locked. The sample-free divider at code 22, one code outside its window at tt, read
as locked with 1.47 % of drift. A sample that slips slowly at its centre code would then give a
quadrature figure although its outputs are not locked.

**Cause.** The window held four rising edges of each output (three periods) and used the lock test's
limits of 1 % on each period and 2 % of a period on the phase drift. Over three periods a beat of
0.66 % drifts by 2 % of a period, just inside the limit, and a slower beat passes both tests.

**Fix.** The centred window holds nine rising edges of each output (eight periods). It starts 3 ns
after start-up, or 3 ns after the code step where the run first reads the preset window. Every
output's phase against the injection must stay within 0.5 % of a period (1.8°) over the whole
window. A beat of 0.1 % drifts by 0.8 % (2.9°) and fails, and so does 0.2 %. Locked samples drifted
by 0.04° to 0.10° at tt (1.5 ps step), 0.02° to 0.03° at ff (1 ps) and 0.16° to 0.47° at ss (3 ps,
where ten of the twelve centred windows follow a code step), so the limit has a margin of almost
four at ss. The
short lock tests that find the edges are unchanged, since one code of error in an edge moves the
centre by half a code. With the VCO cell driving the divider, the window is judged against the
VCO's mean rate over the window, because a free VCO still wanders after its start. Sample 1 at tt
then drifted by 0.45°, against 1.03° when judged against the rate counted over four VCO periods at
the start.

Nine edges instead of thirteen moved the quadrature error of every tt sample by 0.01° or less and
every ss sample by 0.05° or less, read from the same runs.

**Run.** `python3 benches/divbuf/run.py --corner tt` and `--corner ss` (schematic) with thirteen edges,
whose logs were read again over their first nine, five and seven edges, then `--corner tt`,
`--corner ss` and `--corner ff` with nine and the preset window first. The VCO-driven case is sample 1 of `make divbuf-vco-seeded CORNER=tt`, run first from a scratch
driver of the bench's `drive_sample`.
