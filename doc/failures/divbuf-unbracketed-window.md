# Sample-free lock window past the top code at ss

**Symptom.** On the ILFD landed at 22:22 UTC (ilfd.sp md5 f72cf555), the ss run stopped after the
sample-free search with "the divider locks up to the end of the code range (edges 8 and 63), so the
lock window is not bracketed", and printed no figures.

**Cause.** In the ILFD. At ss the ring still locks at code 63, so the tail DAC does not bracket the
window at the top. The bench stopped at the first failure, so the quadrature and duty at the code
the calibration would choose were not measured either.

**Fix.** In the bench, only the order changed. A window that reaches code 0 or 63 now has its edge
there, the run goes on at the centre code the calibration would choose, every figure is printed
(with `lock_window_at_range_end = 1`), and the bench still exits with the same error at the end. The
window itself is for the ILFD to fix.

**Run.** `python3 benches/divbuf/run.py --corner ss` on the landed cells (schematic), log
build/divbuf/ss_final_attempt1.out, then the same command again with the change (build/divbuf/ss_final.out
and, with the longer settle of divbuf-code-step-settle, build/divbuf/ss_final2.out, where all twelve
samples were measured and the bench still failed on the window).
