# Settling run stopped on a tiny time step above a 2 ps maximum step

## Symptom

To cut the settling run's CPU, we raised its maximum step from 2 ps. At 10 ps and at 25 ps the run
stopped with "Timestep too small" within the first few nanoseconds at tt, at 5 ps it ran through once
and stopped at 16 ns on another start, and 8 ps stopped at 2.25 ns. The node named was ref, and with
the reference driver moved behind 200 Ω it became the driver's output, with an ideal driver it became
the pump code input icp0.

## Cause

Not traced to a circuit fault. Every stop came at a switching event of the PFD and pump (a ref edge,
the first pump pulse), where Newton failed to converge at any step once a step above about 2 ps had
placed the BSIM-CMG devices there. Without the PFD the same driver ran at 10 ps. A capacitor on ref,
a lower trap damping factor (xmu 0.4 and 0.45), and a fast tone on a separate node meant to hold the
step near 2 ps around each edge (it held 4.3 ps and stopped at the ref falling edge) did not help.

## Fix

None found. The settling run keeps a 2 ps maximum step, which has run through at every corner, and is
shortened instead, first to 0.4 µs and now to 0.25 µs. With the present pump it costs about 1.5 CPU
seconds a nanosecond at tt on a loaded machine.

## Run

Copies of the settling deck of `python3 benches/loop/run.py --corner tt`, run for 30 to 60 ns with each
change (outside CI).
