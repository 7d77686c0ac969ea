# Leaving hold kicked the loop

**Symptom.** In hold the idle node sat 104, 97 and 54 mV above vctrl at tt, ss and ff, and −290 to
+416 mV from it over 12 mismatch samples. On release the idle-node loop rang for about 70 ns, and in
the loop's settling deck one sample put −1.56 fC into the first cycle and moved the phase from 6.9 to
18.2 ps.

**Cause.** Hold closed the transmission gate from the diode copy of the up source onto vbp. The copy
set vbp, the amplifier could not regulate against it, and the idle node settled wherever the two
sources' output conductances balanced. The first pulse after release then met an idle node far from
vctrl and an up current that did not match the down current.

**Fix.** The copy now drives vbp only while preset is high, at the cold start, and hold leaves vbp
to the amplifier. Held, the pump steers both sources into the idle node as before, and the amplifier
keeps that node at vctrl, so the held operating point is the idle operating point and release changes
nothing but the switch drive.

The chargepump testbench starts a run from the held operating point, releases hold 0.1 ns before the
first of four equal 40 ps up and down pulses, and takes the charge of the first cycle less that of
the last (the last two cycles must agree within 0.02 fC). At code 3:

| Run | vctrl = vmid | 0.15 V | vdd − 0.15 V |
| --- | --- | --- | --- |
| tt, no mismatch (fC) | −0.0034 | −0.0021 | −0.0010 |
| ss, no mismatch (fC) | −0.0072 | −0.0084 | −0.0070 |
| ff, no mismatch (fC) | −0.0075 | −0.0169 | +0.0005 |
| tt, worst of 12 samples (fC) | −0.0084 | −0.0059 | −0.0157 |
| ss, worst of 12 samples (fC) | −0.0121 | −0.0128 | −0.0199 |
| ff, worst of 12 samples (fC) | −0.0104 | −0.0184 | −0.0258 |

The aim is 0.1 fC. The copy now carries 12 µA at every code, half of Icp at code 3, where the old
copy followed the code. After preset falls the amplifier must settle vbp from the copy's value while
hold is still high. That cold start was not run again.

The loop testbench's transistor run starts from the held operating point and releases the pump at
3 ns. Its charge share is now 0.987, 1.004 and 0.987 at tt, ss and ff (1.158 at tt before, when it
mixed the ringing with the pump's gain). The lock figures are 13.69, 11.72 and 13.74 ps, the static
offsets 6.62, 8.95 and 5.59 ps, with a correction sign of 1 and no count error at every corner.

**Run.** `python3 benches/chargepump/run.py --corner tt` and `--corner tt --mismatch`, the same at ss
and ff, and `python3 benches/loop/run.py --corner tt` (and ss, ff).

With equal up and dn pulses a pump that never leaves hold also moves no net charge, so the release
figure alone would pass it. Every pulse run now also reads the drive of both output switches over its
last cycle and fails when either switch was not driven on. A tt release run with hold kept high past
the end of the run fails there (upout down to 0.698 V only, dnout up to 0.001 V), and the released
run at vmid reads −0.0034 fC as before (`benches/chargepump/run.py --corner tt`, 154 s).
