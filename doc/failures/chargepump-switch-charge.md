# Charge per cycle moved with vctrl when the switch pairs were driven by a gate chain

**Symptom.** With equal 40 ps up and down pulses at code 3 (tt), the net charge per cycle was
−7.4 ps of Icp at vctrl = 0.15 V and +9.9 ps at 0.55 V, and 40 ps up-only pulses delivered the charge of
41 ps of nominal Icp at 0.15 V but 52 ps at 0.55 V.

**Cause.** Each output switch was driven one gate ahead of its idle switch, so the pair overlapped on
the leading edge and left the source node floating on the trailing edge. The channel charge of the
output switch was then drawn half from the idle side when it closed but released almost all into
vctrl when it opened. The PMOS switch holds more channel charge high in the range and the NMOS
switch low in the range, hence the slope.

**Fix.** A cross-coupled NOR pair drives the up switches and a NAND pair the down switches: an idle
switch opens only once its output switch is closed, and an output switch opens only once its idle
switch is closed, so both edges see the same source-node impedance. Taking up's complement inside
the pump, so up and dn pass the same number of PFD stages, moved the mid-range figure from −3.7 to
−1.9 ps. The cell as built stays between −3.4 and +1.6 ps of Icp over the range at tt
(`python3 benches/chargepump/run.py --corner tt`).

**Run.** Transients of the candidate cells at tt, code 3, 0.15/0.35/0.55 V, with the PFD's output
inverters driving the pump, in build/chargepump/explore.
