# Buffered outputs slow to settle after a one-sided start

**Symptom.** Sample-free, tt, code 12: the I to IB spacing read 100° in the first period and was still
0.7° off after 4.6 ns, and the duty of I rose from 28 % to 50 % over the same time.

**Cause.** The ring was pushed off its balanced operating point with `.ic v(ip)={vdd/2} v(in)=0`. The
operating point then charged the coupling capacitors of the buffers on ip and in to opposite offsets of
about 0.17 V, which decay with the self-bias time constant of the buffer input (about 1.2 ns).

**Fix.** The operating point is left balanced, and a one-fin NMOS sits on each of the four divider
outputs. Only the one on ip is pulsed (40 ps at 20 ps), so the loads stay equal. The spacings are then
within 0.08° of their settled values after 2.9 ns, and the bench measures its first window at 3 ns.

**Run.** Scratch copies of the divbuf deck at tt, code 12 stepped to 15 at 5 ns, read period by period.
