# VCO testbench stalled at tt, −40 °C

**Symptom.** At the tt_cold crossing the vco testbench stopped in its 4.8 GHz landing (band 10) with
"Timestep too small ... trouble with node en" at 1.295 ns, under the plain operating point and again
with the 10 GΩ shunt, so it printed no figures. The ends deck had also needed the shunt there.

**Cause.** The same stall as `vco-bench-timestep.md`. The step collapses on the enable node, whose
inverter drives the large enable device, and at −40 °C the 6 ps cap is too coarse, as it already was
at ff. Method gear does not help.

**Fix.** The landing deck runs with the step capped at 3 ps, and the whole testbench with the 3 ps cap
below 0 °C as well as at ff passes at tt_cold on an uncommitted copy (2.86 to 10.98 GHz, overlap
14.5 %). The resistor-footer cell stalls the same way at tt_cold, in its band-ends deck at 3.0 ns,
and with the 3 ps cap below 0 °C its testbench passes there too (2.73 to 10.89 GHz, overlap 19.2 %).
The change belongs to the vco testbench, which is not part of this work, so it is proposed
and not made.
