# Output buffer testbench: time resolution and stalls

**Symptom.** Three things made the first version of the outbuf deck read shifts wrongly or not at all.

- Shifts measured after 10 ns of settling came out in steps of 0.01 ps (0.1300, 0.0800 ps).
- At ff the run stopped with "Timestep too small" at a 1.5 ps step, on a node of the bench driver
  (square_p, later inp), in the nominal case and in offset cases.
- The same case at steps of 0.5, 0.75, 1, 1.25 and 1.5 ps gave a device's shift with a scatter of
  about 5 % (Nan_p on the rising edge at tt: 0.240, 0.234, 0.230, 0.233 and 0.255 ps).

**Cause.** A time returned by a `meas ... when` in the control block keeps seven significant digits,
so its resolution is 0.001 ps at 5 ns and 0.01 ps at 10 ns. The stall is the OSDI devices' known
trouble with trap at a coarse step, the one the divider testbench also retries. The scatter is the
time grid: each run places its points differently around the edges.

**Fix.** Every figure of the deck is a trig-targ difference, which keeps full precision, and absolute
times only start the searches. The sine-and-squarer bench driver was replaced by a pulse-driven
inverter, and the testbench runs at 1.25 ps; on "timestep too small" it reruns every case of the
corner at 1 ps, since a shift is the difference of two runs and both must share one step. The 5 %
scatter a device stays; it is the accuracy of the per-device table.

**Run.** `settle_check2.py` and `acc_check.py` in build/outbuf (tt and ff), and
`python3 benches/outbuf/run.py --corner ff`.
