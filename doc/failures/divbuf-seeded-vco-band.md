# Seeded VCO beyond band 0 at ss

**Symptom.** In the first seeded-VCO run at ss (`make divbuf-vco-seeded CORNER=ss`), samples 0, 4, 6,
9 and 11 failed with "6.4 GHz lies outside bands 0 to 15 at vctrl 0.333 V", so only seven samples
were driven by their own VCOs.

**Cause.** The band search runs at vdd/2. At ss the sample-free VCO lands in band 0 at 0.3325 V, the
fastest band, and a VCO with its own offsets can run slower, so band 0 at vdd/2 stays below 6.4 GHz.
The search then had no band to trim vctrl in.

**Fix.** When 6.4 GHz lies beyond an end band at vdd/2, the search keeps that band and trims vctrl
alone, and it still fails when the trims cannot reach the target. In the run again, all twelve
samples reached 6.4 GHz within 0.5 %, eight of them in band 0 at 0.28 to 0.46 V. That leaves little
margin at the top of the bank at ss, as the VCO's mismatch coverage in the design review (DR-40)
already found.

**Run.** `taskset -c 2,3 make divbuf-vco-seeded CORNER=ss` (schematic), before and after the change.
