# Centred window read before the ring pulled in at ss

**Symptom.** On the landed cells at ss, three of twelve samples failed in the quadrature run, after
their edges had been found. Samples 5 and 10 read unlocked at their centre codes (31 and 29), and
sample 0's window at its centre code 36 could not be read (its edges lay outside the window). The
lock-test deck read sample 5 locked at code 31 with a period error under 0.01 %.

**Cause.** The quadrature run measures the preset code first and then steps the code to the sample's
centre, and it read the second window 1.2 ns after the step. At ss that is too short for the ring to
pull in after a step of one to six codes. Sample 5 run at code 31 from start-up, with the 3 ns settle
of the first window, read locked with a quadrature error of 1.84°, and sample 0 at code 36 read 4.97°.
The same run with the step from code 35 read unlocked again. At tt, ff and wire_div 2 every centred
window was locked after 1.2 ns, but the self-bias of the buffers (about 1 ns) had not settled either.

**Fix.** The second window is read 3 ns after the code step, as long as the first after start-up.

**Run.** `python3 benches/divbuf/run.py --corner ss` (schematic) on the landed cells, log
build/divbuf/ss_final.out, and the quadrature runs of samples 5 and 0 at ss from a scratch driver of
the Bench class, with and without the code step. The set of four was then run again with the change
(build/divbuf/*_final2.out).
