# Preset of C1 limited by the vmid buffer

**Symptom.** `python3 benches/chargepump/run.py` at tt took 84 to 91 ns to bring vctrl and V(C1) within 5 mV of vmid, nearly the whole 100 ns Start step. vmid itself fell to 62 mV in the first nanosecond when the preset closed on C1 at 0 V.

**Cause.** The preset switches were not the limit. The 16-fin followers of the vmid buffer delivered only about 0.3 mA, a slew of 10 mV/ns on 32 pF.

**Fix.** Followers raised to 48 fins (about 120 µA quiescent). The same run then settled in 45 to 49 ns at tt. At ss it still takes 72 to 81 ns (see the open items of the pump bench).
