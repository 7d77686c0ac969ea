# Divider bench slowed by the breakpoints of a PWL tap

**Symptom.** A lock test of 4 ns at tt took 27 s of CPU. ngspice took 4509 time points, about 0.9 ps a
step, although the step was capped at 4 ps.

**Cause.** The recorded VCO tap was replayed as a repeating PWL of 40 points a period, so there was a
breakpoint every 3.9 ps. ngspice cuts its step back after every breakpoint.

**Fix.** The recorded period is replayed as its mean and first ten harmonics, a chain of sine sources in
series, which sets no breakpoints. Ten harmonics stay within 0.5 mV of the recorded shape at tt. The
same test then took 1333 time points at a 3 ps cap.

**Run.** The code 16 lock test of `python3 benches/divbuf/run.py --corner tt` (build/divbuf/tt_wire1/nominal/code16),
rerun by hand with `rusage all`.
