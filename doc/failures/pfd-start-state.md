# PFD starts a whole period out

**Symptom.** In the first PFD bench (`python3 benches/pfd/run.py`, tt), every case with ref leading by 60 ps or more, and with fb leading by 60 ps or more, showed the wrong output pulsing. For ref 100 ps ahead, dn was 2434 ps wide and up 38 ps. Before that, the operating point failed outright (NaN on every node).

**Cause.** The nodes bu and bd of the dynamic PFD have no DC value while ref and fb are low, so the operating point either fails or leaves one output high. At equal frequencies a three-state PFD keeps whatever state it starts in, and reads a 100 ps lead as a 2.4 ns lag.

**Fix.** The bench sets bu and bd high with `.ic` and starts with `uic`, with `rshunt` at 1 TΩ for the floating stack nodes. Any deck that includes the PFD (the closed loop too) must start it the same way.
