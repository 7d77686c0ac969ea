# Leakage of the up-gate preset switch offset the idle node at ss

**Symptom.** At ss every code showed the idle node 15 to 17 mV below vctrl and up/down mismatch
growing to −7.8 % at code 15 and 0.515 V; tt and ff were under 1.5 mV.

**Cause.** The transmission gate that ties vbp to its diode copy in hold was slvt with 16 fins. At
110 °C its off current into vbp, about 0.2 µA judging by the offset, could only be sunk by the
idle-node amplifier with an input error.

**Fix.** rvt devices for that gate. The idle error at ss fell to under 1.9 mV and the worst mismatch
to under 1 %.

**Run.** `python3 benches/chargepump/run.py --corner ss` on the candidate cell.
