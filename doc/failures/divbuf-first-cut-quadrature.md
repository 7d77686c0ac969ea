# First-cut divider and buffers far outside the quadrature and duty rows

**Symptom.** The first run of the divider-and-buffer bench, on the first-cut ILFD (PMOS mirror DAC,
ring at about 0.36 V) and buffers, with 15 mV σ on all 193 devices:

| Corner | Sample-free edges, centre | Quadrature error at the sample's centre | Duty | Unlocked at the preset |
| --- | --- | --- | --- | --- |
| tt | 5 to 20, code 12 | 1.2° to 16.0° (11 of 12 above 3.9°) | 46.2 % to 54.3 % | samples 2 and 10 |
| ss | 13 to 30, code 21 | 2.2° to 18.2° | 44.6 % to 52.7 % | samples 2, 3 and 10 |

Sample-free, with the recorded tap and its vp/vn skew, the error was 0.16° at tt and 0.31° at ss. The
lock windows of the samples moved by up to 18 codes (tt sample 0: 7 to 38), and 10 of the 12 samples
at tt had an edge outside ±2 codes of the sample-free ones. At ss the lock range at the centre code
was −17.5 % to +10 %.

**Cause.** The review's case: the ring switches with under 0.36 V of gate drive, where 15 mV moves a
stage current by tens of percent, and the 2-fin injectors do not pin the crossings of the 32-fin ring.
The buffers' offsets are not cancelled beyond the first stage. The PMOS mirror DAC runs its legs near
threshold, so the reference diode's offset moves every leg and the whole window.

**Fix.** In the ILFD and outbuf cells, not in the bench. The bench fails on these cells, as it must:
two samples at tt and three at ss were unlocked at the sample-free centre code, so it withholds the
worst-case figures and exits with an error.

**Run.** `python3 benches/divbuf/run.py --corner tt` and `--corner ss` on the first-cut cells, before
the ILFD and outbuf redesigns (schematic).
