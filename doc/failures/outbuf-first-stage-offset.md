# Output buffer edge sigma above 0.5 ps at ss

**Symptom.** The plan asks for at most 0.5 ps σ on each output edge, with 15 mV on every transistor
of the buffer, at every corner. The present cell reaches it at tt and ff but not at ss: the root sum
is 0.47 and 0.48 ps (rising, falling) at tt, 0.72 and 0.73 ps at ss and 0.37 and 0.35 ps at ff with
the testbench drive, whose 20 to 80 % edges slow from 22 and 19 ps at tt to 36 and 32 ps at ss. With
a drive as steep at ss as at tt it is 0.55 and 0.56 ps. The four first-stage transistors give 58 % of
the variance at both tt and ss.

**Cause.** The first stage decides each edge on the divider's own slope, and nothing built from
inverters can cancel its threshold offset against that slope.

- An AC-coupled, self-biased inverter holds the mean of its gate at the mean of its output. With a
  square-ish input the output sits at a rail except during the edges, so the bias loop only sees the
  offset through the duty. Its loop gain is about vdd·(1/S_rise + 1/S_fall)/T, near 0.3 for 0.55 V
  edges of about 30 ps at 3.2 GHz, so it cancels about a quarter of the offset, whatever the
  resistor value. At tt, 15 mV on the first-stage NMOS moves its threshold by 7.5 mV and the
  settled gate bias by 1.8 mV (24 %); on the PMOS, 6.6 and 1.6 mV.
- Taking the feedback from a later node, or from the other input's path, only changes which duty
  the loop sees. An active integrator on the duty carries its own offset into the duty domain,
  where 7.5 mV is worth about 1.7 ps at 3.2 GHz.
- A single decision on inp − inn (a differential pair) has the same input-referred offset over
  twice the slope as the average of two single-ended decisions, which is what the cell does.

So the first stage costs about 7.5 mV·r/S, with r near 0.75 and S the divider's slope: about 0.37 ps
with the testbench drive at tt (15 mV/ps), against 0.36 ps measured, and 0.55 ps at ss.
Each following inverter adds about 3 % of its own delay (0.13 ps at tt for a fanout of 2), and four
to five of them are needed to reach 20 fF from an input of about 1.3 fF.

**Attempts.** All three were measured by sweeping 15 mV over every device in turn at 3.2 GHz with a
bench driver between 0.10 and 0.65 V (8 and 8 fins), in build/outbuf/explore (sweep.py). They used 200 kΩ
bias resistors and 6 to 8 ns of settling, which reads the first stage low by up to about 15 %
(outbuf-bias-settling.md), so the figures compare attempts but are not final.

1. One weak latch at the third stage, output taken from one side (l3a): 0.53 ps rising and 0.58 ps
   falling at tt. One input dominated, so the duty moved from 46.2 % to 52.3 % with the shape and
   common mode of the drive (outbuf-latch-weight.md).
2. The latch on the first-stage outputs (x2, x4): 0.75 to 0.88 ps at tt. The latch loads the first
   stage, whose edge then depends on its current as well as its threshold.
3. An equal latch at the second stage and a four-stage taper to the driver (c4b, then v3 and v4):
   0.50 and 0.49 ps at tt, 0.66 and 0.65 ps at ss for v3. Doubling every size after the first
   stage (v4) gave 0.48 and 0.46 ps at tt and 0.68 and 0.67 ps at ss, since the fanout, and so each
   stage's delay, stayed the same.

The present cell (two weak latches, w1 in the exploration) was the best of these, at 0.47 ps for both
edges at tt and 0.63 and 0.64 ps at ss in the same sweep.

**Fix.** None within inverters. The ss figure stays open at 0.73 ps (0.55 ps with tt-like edges). It
improves only with a steeper divider output, since the first stage costs 7.5 mV·r/S. At 0.73 ps an
edge, one I/Q spacing carries 1.2° σ from the buffers at 3.2 GHz, against the 0.7° of the plan.

**Run.** `python3 benches/outbuf/run.py --corner ss` (and `--drive fast`) for the present figure;
bias_check.py and a DC sweep of the first-stage inverter in build/outbuf for the bias loop (tt);
sweep.py and gen1.py to gen5.py in build/outbuf/explore for the attempts.
