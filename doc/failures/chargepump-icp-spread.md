# Pump current spread under threshold mismatch

**Symptom.** With 15 mV of delvtrand on every pump device, Icp at code 3 spread from 8.2 to 46.7 µA
over 12 samples at tt (24 µA nominal), which moves the loop bandwidth by more than the plan allows.

**Cause.** Between the resistor and the sources the current passed through three mirrors, all in weak
inversion at 1.5 µA a fin: the bias cell's reference device into its pump mirror, the pump's PMOS
diode into the code DAC, and the down diode into the down source. In weak inversion gm/I is about
25 /V, so each device's 15 mV moved the current by 30 to 50 %. The bias amplifier that holds vdd/2 on
the reference resistor adds an offset we estimate at 30 mV against 0.35 V.

## The rebuilt reference

The pump now makes its own reference. An amplifier holds node x at vr = vdd/2 (a resistor divider)
by driving the common gate g of 32 replica lines below Rtop, so the replica carries vdd/(2·Rtop).
The down source is a set of lines on the same gate g, 10 always on and 2, 4, 8 and 16 line-equivalents
switched in by the code bits, so Icp = 1.5 µA × (10 + 2 × code) and Icp·R still tracks vdd. Every
line is its own transistor with its own 0.1 V source resistor. The bias cell still supplies ib, now
only for the amplifier tails and the switch of the reference tail, and its devices reach Icp only
through those tails.

The design relies on the offsets of parallel lines averaging. Each line is a separate instance and
gets its own delvtrand, and the budget below counts lines, not fins.

## Hand budget at code 3 (σ for 15 mV on every device)

A degenerated line's current moves by ΔVt/(I/gm + I·Rs). At 1.5 µA a fin, I/gm is about 40 mV and
I·Rs is 100 mV, so one line moves by 15/140 = 10.7 %.

| Devices | What their offset does | σ of Icp |
| --- | --- | --- |
| amplifier pair, 12 lines a side | 15 mV × √(2/12) = 6.1 mV on x, against 0.35 V on Rtop | 1.7 % |
| amplifier loads, 2 devices with 0.12 V on their resistors | about 3 mV each at the input | 1.2 % |
| replica, 32 lines | g moves by their mean offset, 15/√32 = 2.7 mV | 1.9 % |
| down lines, 16 at code 3 | mean offset 15/√16 = 3.8 mV | 2.7 % |
| code and steering switches | in series with saturated lines, drain voltage only | under 0.1 % |
| bias cell, amplifier tails | common mode and loop gain only | under 0.1 % |
| root sum, down current | | 3.9 % |

The up current is set by the idle-node amplifier to the down current at vidle = vctrl + Vos. Its
pair is now four lines a side (10.6 mV), and its six degenerated mirror devices add about 11 mV, so
Vos is about 15 mV. At the landing the up and down currents move by about 0.06 % a millivolt, so
the up current gains about 1 % and its σ is about 4.0 %.

## Attempts

1. Sixteen replica lines, an amplifier with a PMOS pair of 8 lines a side, resistor loads and a
   tail mirrored from ib. The amplifier lost its gain in most samples: the tail mirror of ib spread
   about threefold, the loads pushed the pair's drains up to its common source, and x sat up to
   170 mV from vr. Icp at vmid spread from 18.7 to 52.8 µA at tt (pump devices mismatched only).
2. Mirror loads with source resistors, the tail still mirrored from ib. In two samples the tail ran
   far above its current, the diode load rose into the pair's headroom and the down current reached
   39.4 and 29.4 µA at the tt landing (σ 20 %, every bias and pump device mismatched).
3. The tail made a resistor, switched by ib. At the tt landing (0.2553 V) the up current spread from
   22.40 to 26.09 µA (σ 5.6 % of nominal) and the down current from 22.43 to 25.77 µA (σ 4.4 %).
4. Thirty-two replica lines, twelve pair lines a side, and the idle-node amplifier's pair in four
   lines a side. This is the cell as built; see the table.

| Corner, landing vctrl, nominal Icp | Up current, lowest to highest | σ | Down current, lowest to highest | σ |
| --- | --- | --- | --- | --- |
| tt, 0.2553 V, 24.0 µA | 22.21 to 26.07 µA (−7.4 to +8.6 %) | 4.2 % | 22.10 to 25.74 µA (−7.9 to +7.3 %) | 3.7 % |
| ss, 0.2956 V, 19.0 µA | 17.71 to 21.22 µA (−6.8 to +11.7 %) | 4.8 % | 17.56 to 20.92 µA (−7.6 to +10.1 %) | 4.3 % |
| ff, 0.3294 V, 31.5 µA | 29.75 to 34.66 µA (−5.6 to +10.0 %) | 4.1 % | 29.64 to 34.36 µA (−5.9 to +9.1 %) | 3.7 % |

At the landing the up current differs from the down current by 2.0, 3.1 and 1.7 % at most (tt, ss,
ff). Over the whole range it differs by up to 12.9, 31.3 and 24.6 %, at the ends, where the
idle-node amplifier's offset (up to 137 mV at ff) meets a source short of headroom. Before the
rebuild the same figure was 35 % at tt and 50 % at ff.

The price is compliance. With 0.1 V on each line's resistor the down lines leave saturation near the
bottom of the range. At tt the current at 0.15 V is 15 % below its value at 0.35 V at code 3 and 25 %
at code 15, against 9 % and 14 % before (18 % and 27 % at ss). The up current follows, so the up/down
mismatch without mismatch stays within 0.40, 1.33 and 0.42 % at tt, ss and ff. A resistor drop of
0.08 V gave back a third of the droop at code 3 but raised σ by about 0.4 %, so it was not kept.

**Run.** `python3 benches/chargepump/run.py --corner tt --mismatch` (and ss, ff), 12 samples with
delvtrand on every bias and pump transistor. Attempts 2 and 3 were DC-only copies of the testbench's
sample in build/explore.
