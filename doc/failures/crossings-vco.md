# VCO testbench stalled at tt, −40 °C

**Symptom.** At the tt_cold crossing the vco testbench stopped in its 4.8 GHz landing (band 10) with
"Timestep too small ... trouble with node en" at 1.295 ns, under the plain operating point and again
with the 10 GΩ shunt, so it printed no figures. The ends deck had also needed the shunt there.

**Cause.** The same stall as `vco-bench-timestep.md`. The step collapses on the enable node, whose
inverter drives the large enable device, and at −40 °C the 6 ps cap is too coarse, as it already was
at ff. Method gear does not help.

**Fix.** The step is capped at 3 ps below 0 °C as well as at ff. With that cap the testbench passes
at tt_cold on the previous cell (2.86 to 10.98 GHz, overlap 14.5 %) and on the resistor-footer cell,
which had stalled the same way in its band-ends deck at 3.0 ns (2.73 to 10.89 GHz, overlap 19.2 %).
tt and ss run above 0 °C and ff had the cap already, so their figures do not change.
