# Lock test too short for a ring that pulls in slowly

**Symptom.** At ss, on the resistor-leg ILFD with slvt ring devices and MOS-cap outputs and the
four-stage buffer, 11 of 12 samples failed with no lock edge within 10 codes of a sample-free edge.
Their lock tests read period errors of 1.0 % to 2.0 % at almost every code (sample 0, codes 16 to
27), just over the 1 % limit, while sample 2 read 0.8 % to 1.0 % and counted as locked from code 23
to 62. The same cells at tt gave 54 unlocked verdicts, 23 of them under 2 %, and the earlier cells at
ff 39, 9 of them under 2 %.

**Cause.** A lock test settled for two output periods and judged three edges. An injection-locked
ring pulls in over a time of the order of one period of its lock-range offset frequency, which is
about two output periods for a range of 10 %. Near an edge the pull-in is slower still, and just
outside an edge the ring beats so slowly that three edges can fall inside one quasi-locked stretch.
The verdicts near both edges were therefore a matter of timing. On the present cells at tt, sample 1
read locked from code 12 to 16 after two periods, from 11 to 17 after four, and from 9 to 22 after
eight with three edges. After 16 and 24 periods code 22 beat (period error 21 %) and code 21 held, so
the window is 9 to 21.

**Fix.** A lock test now settles for eight output periods and judges five edges. A verdict near the
limits of the lock decision (locked with more than half the period or drift tolerance, or unlocked
with a period error under three times its tolerance) is taken again from a run that settles for 16
periods. With that rule the verdicts at the edges of sample 1 and of the sample-free window at tt
agreed with runs of 16 and 24 periods.

**Run.** Lock tests of tt sample 1 (codes 8 to 22) and the sample-free divider (codes 8 and 20 to 22)
on the lock-test deck, settles of 2, 4, 6, 8, 16 and 24 periods, from a scratch driver of
`benches/divbuf/run.py`'s Bench class. The ss failure was `python3 benches/divbuf/run.py --corner ss`
(schematic) on the earlier lock test.
