# Up/down mismatch spread under 15 mV of threshold mismatch

**Symptom.** With delvtrand of 15 mV on every pump transistor (12 fixed samples, code 3), the worst
up/down mismatch over 0.15 V to vdd − 0.15 V reaches 35 % at tt and 50 % at ff, against under 1 %
without mismatch. It occurs at the top of the range, in samples whose idle node sits 35 to 55 mV
above vctrl and whose current is 1.3 to 2.2 times nominal.

**Cause.** The idle-node loop cancels the sources' own threshold offsets, so what is left is the
amplifier's input offset: the idle node, and with it the point where up and down are matched, sits
that far from vctrl. The input pair alone gives 21 mV rms, because every device carries its full
15 mV whatever its size. At the top of the range the up source is short of headroom, so its current
moves steeply with drain voltage there, most of all in samples whose DAC and down mirror (weak
inversion, 30 to 50 % of current per 15 mV and device) give twice the current.

**Attempts.**
1. Plain mirror output stage: idle error up to 66 mV, worst mismatch 70 % (tt, 12 samples of an
   earlier seeding).
2. Source resistors on the mirrors, which cut each mirror device's share of the offset from 13 mV to
   4.5 mV per 15 mV: idle error 33 mV rms, mismatch 13 % rms and 35 % worst at tt, 18 % rms and 50 %
   worst at ff. This is the cell as built.
3. Up source of 48 fins and output switches of 8 (more headroom at the top): at ff 15 % rms and 46 %
   worst, with the charge per cycle at mid range 6.4 ps rms against 6.0 ps for the cell of that day, so
   it was not kept.

The 5 % limit holds for the design without mismatch. The spread is reported by the bench's
`--mismatch` run; the absolute current of the same samples spans 8.5 to 48 µA at tt (code 3).

**Run.** `python3 benches/chargepump/run.py --corner tt --mismatch` (and ff, ss); attempt 3 on a
copy of the cell in build/chargepump/explore.

**Later.** The pump was rebuilt with a reference of its own and degenerated parallel lines (failure
note "Pump current spread under threshold mismatch"). Its worst up/down mismatch at the landing is
2.0 %, 3.1 % and 1.7 % at tt, ss and ff, and over the whole range 12.9 %, 31.3 % and 24.6 %, again at
the ends of the range (`benches/chargepump/run.py --mismatch`, 12 samples, code 3).
