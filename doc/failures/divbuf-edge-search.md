# Sample edges lost outside the widened window

**Symptom.** At ss, 11 of 12 samples failed with no lock edge within 2 codes of a sample-free edge
(17 and 51) nor in the window widened by 8 codes, so the bench gave no worst-case figures.

**Cause.** Two things. The lock test was too short (divbuf-lock-window), and at ss the code law
flattens toward the top of the range, so a small shift of a sample's free-running frequency moves its
high edge by many codes. A window of fixed width around the sample-free edge cannot hold every
sample's edge at every corner.

**Fix.** When the widened window holds no edge, the search goes on over the rest of the code range by
halving and prints that it did. An edge that lies beyond the widened window is halved toward the end
of the range. A sample that reads unlocked all through the window starts from a locked code, found by
probing the other edge's code and then every code coarse to fine (32, 16, 48, 8, ...), and is halved
toward the nearest unlocked code outside it. A window that reaches code 0 or 63 has its edge there,
and the bench prints how many samples do (`samples_window_at_range_end`). A sample that locks at no
code fails the bench with that message. The sample-free search probes every code in the same order
before it fails, and a sample-free window that reaches either end fails the bench after every figure
is printed (divbuf-unbracketed-window).

**Run.** `python3 benches/divbuf/run.py --corner ss --samples 4` and `--corner ss` on the ILFD before
the 22:22 UTC landing (ilfd.sp md5 0d1c09a7, schematic): sample-free edges 16 to 55, all twelve
samples found, seven edges by the range search, six of them at code 63. The
ss failure above was `python3 benches/divbuf/run.py --corner ss` on the earlier search.
