# Idle-node amplifier out of range at the ends of the control range

**Symptom.** The first idle-node amplifier was a five-transistor stage (slvt pair, PMOS diode load)
driving the up gate. At tt and code 5 the idle node sat 30 mV below vctrl at 0.55 V (63 mV at
code 15), and the up and down currents parted by 14 % and 34 %. With low-Vgs loads the error fell
to 7 mV at code 5, but at code 15 it was still 17 mV and the mismatch 5.5 % at 0.55 V.

**Cause.** Two limits of the input common mode. lvt diode loads sat at vdd − 0.3 V, below the pair's
source once vctrl passed about 0.45 V. With the output taken from the pair's drain, vbp could not go
below the pair's common source, about vctrl − 0.12 V, while the up source needs vbp near 0.40 V at
code 15 and vctrl = 0.55 V.

**Fix.** slvt loads at low density, and an output stage of two mirrors (one folded through an NMOS
mirror), so vbp swings independently of the input level. The same sweep then gave under 0.9 %
mismatch and under 5.4 mV of idle error at every code. The mirrors later got source resistors,
which cut their share of the offset to a third and the systematic error to under 2 mV.

**Run.** DC sweeps of the candidate cells at tt and codes 0, 5 and 15, 0.15 to 0.55 V, in
build/chargepump/explore (up and down current taken with vbp held at its idle value).
