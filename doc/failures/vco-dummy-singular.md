# Singular operating point from tied-off dummy loads

Symptom: ngspice reported "singular matrix" at the internal drain and thermal nodes of the dummy
load devices in some band codes, then recovered by gmin stepping. The bench treats that as a failed
run.

Cause: the dummy receiver and injection devices had drain, source and bulk on one rail, which made
the operating point ill-conditioned. An .ic on the ring nodes made it worse.

Fix: the receiver dummies are complete inverters with their own output node, the injection dummies
drain into 1 kΩ resistors to vss, and the testbench starts the ring with a step on the drain of one
injection load instead of an .ic.

Run: benches/vco/run.py --corner tt, build/vco/tt/tuning0/tuning.log.
