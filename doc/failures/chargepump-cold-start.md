# The idle-node loop started too slowly from a cold start

**Symptom.** Started with `uic` and hold high for 6 ns, as the loop bench's transistor run starts,
the first candidate still had vbp at 0.2 V after release (0.48 V settled) and the pump put out a net
320 ps of Icp per cycle.

**Cause.** The amplifier slews vbp at its tail current over Cbp, a few mV/ns, and stability needs a
Cbp of a few hundred fF because the loop through the up source and the idle node has a gain near 50.

**Fix.** In hold a diode copy of the up source (Icp/2 from the down mirror, run only in hold) drives
vbp through a wide rvt transmission gate, so the amplifier starts from near its balance. At code 3 and
0.35 V the net charge per cycle is within 0.5 ps of its settled value from the first pulse after
release at tt and ff, and from the fourth at ss. The slow cases are at ss at the ends of the range,
where the up source needs a gate drive the diode copy does not give: code 0 at 0.15 V starts at 70 ps
of Icp per cycle and settles in about 8 cycles, and code 15 at 0.515 V starts at −10 ps and is still
moving by 0.3 ps a cycle at −5.5 ps after 9 cycles. These are the best figures; the Start step of the controller holds for
100 ns, so only the loop bench's 6 ns hold sees them.

**Run.** Transients with `uic` and hold released at 6 ns, bias cell started from its operating point,
in build/chargepump/explore.

**Later.** Since the hold repair (failure note "Leaving hold kicked the loop") the diode copy drives
vbp only while preset is high, at 12 µA whatever the code, and hold leaves vbp to the idle amplifier.
A cold start with preset falling into hold has not been run on the rebuilt cell.
