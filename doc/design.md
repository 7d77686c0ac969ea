# Rouqa design notes

These notes explain the first-cut blocks and the choices that differ from the plan. Figures quoted here
come from the block testbenches at tt (`python3 benches/<cell>/run.py --corner tt`) unless a run is named.

## Loop

The loop is integer-N with N = 16 at 3.2 GHz. The filter was designed from the Kvco measured where lock
lands, not from the planned slope. The VCO testbench gives 3.12 GHz/V at the tt 6.4 GHz landing (band 5,
0.282 V). With that slope, `benches/loop/design.py --search --kvco 3.12e9` picks R = 8.9 kΩ,
C1 = 26 pF, C2 = 0.65 pF and Icp = 24 µA (pump code 3). The linear model then gives 9.5 MHz of
closed-loop bandwidth and 0.74 dB of peaking at nominal, and 6.4 to 13.6 MHz with at most 1.34 dB over
loop gain ×0.7 to ×1.35 with R and C at ±20 %. The spread only stays inside the limits because the pump
current follows vdd/R, so Icp·R does not move with the resistor corner. These are linear-model figures.
The model bench now holds them at every corner from the pump current and local Kvco it measures there
(`doc/model-bench.md`): 6.6 to 12.4 MHz with at most 1.02 dB over every rate, band in use and pump
code, at each corner's own passives.

### Loop gain with the passives crossed

R and C spread by ±20 % on their own, so the model bench also runs each corner's transistors with R
and C at the other extreme. There the loop gain leaves its ×0.60 to ×1.45 window (×0.28 with ss
transistors and R and C at −20 %, ×2.22 with ff transistors and +20 %, model bench on the
resistor-footer VCO). The pump holds Icp·R, but the VCO's ring current follows 1/R through its footer
resistor while its fine path follows the transistors, and the footer resistor passes a share of the
fine current to the ring that grows with R, so Kvco/f at the landing moves a little faster than R. The band found moves by about four codes with the passives, so a pump
table indexed by band cannot tell a crossed part from a corner part.

We chose to make Kvco/f track Icp·R in the VCO rather than have the controller measure Kvco. A
measurement needs two counts at control voltages either side of vmid, and the preset can only hold
vmid. Even with a second preset level, a 0.1 V move changes a 64-cycle count through the calibration ÷2 by
only about three counts at 3 GHz/V, so one count is a third of Kvco, far coarser than the ±25 % that the
pump table would have to trim. The VCO attempt steered a resistor-degenerated fine path into the reference diode,
so that both the fixed and the fine current follow 1/R. It halved the R dependence at tt (×1.26 over
rscale 0.8 to 1.2 against ×1.54) and brought ff inside the window, but at ss the local Kvco then falls
by a third across the control range at 110 °C and the window is missed further, and the loop bench at
ss stopped on the drift check of its hold run. It is not in this revision, and its four attempts are
recorded in `doc/failures/vco-gain-tracking.md`. The crossed-passive rows stay on the pending list.

The loop was first closed on behavioural stand-ins (`benches/loop/behavioural.py`). With stand-ins
for every block it settled from a 150 ps step in about 495 ns. Swapping in the transistor PFD, pump,
filter and bias left a static phase offset of about −10 ps (fb early), cut the charge of the first four
cycles by 19 % and slowed settling by about 65 ns. The VCO, ILFD, buffers, calibration path and
divider were then swapped in together in the loop top. Two things broke on that swap, and both are
recorded in `doc/failures/`: the ILFD's lock window under the real VCO drive is not the one its own
testbench finds, and a PFD that has seen a lone edge pairs every later edge one cycle off.

## Blocks

### VCO

Three pseudo-differential inverter stages with cross-coupled latches share one starved virtual
ground. A footer resistor (39.5 Ω) from that node sets most of the current, and control devices on
vctrl (NMOS that add current and a PMOS that takes it away) give the fine tuning. The NMOS carry the
slope in the upper half of the range and the PMOS in the lower half, so local Kvco stays within 0.91 to
1.08 of its mid value at tt over 0.15 V to 0.55 V (`make vco-sweep`).

The footer was a mirror of a resistor-fed diode until the hold range was measured. Its two large
devices then carried nearly all of the frequency spread under mismatch (7.9 % σ at tt), because each
instance carries one 15 mV offset and the mirror ran at a high gm/I. A resistor has no offset, so the
spread fell to 1.9 % σ, and every mismatch sample now holds 4.8 and 6.4 GHz at every corner. The ring's
virtual ground rises as it warms, so the current through the resistor rises by about 4 % from −40 to
110 °C and cancels most of the ring's own slowing. The drift at fixed vctrl is −0.4 % at tt and −1.6 %
at ss and ff, against −3.7 % to −4.9 % with the mirror. The attempts are in
`doc/failures/vco-hold-range.md`.

The band bank differs from the plan. Instead of fifteen thermometer cells and a decoder, each stage
carries a product-form bank whose capacitance is C·(1 + g3·b3)(1 + g2·b2)(1 + g1·b1)(1 + g0·b0), so
every code step is the same frequency ratio without a decoder. The product terms are capacitor pairs
joined through a shared tree of switches, 26 switches a stage. A higher band code lowers the frequency.

The VCO tap (vp, vn) drives the ILFD injectors and the calibration path, and the other two stages carry
equal dummy loads. Note that the tap swings from the starved ground, about 0.25 V at tt, to vdd, not
rail to rail. The ILFD must be characterised with this drive (see below). The VCO in the loop top runs
about 1.1 % faster than in its testbench at the same vctrl (6.47 against 6.40 GHz at 0.282 V, tt). The
tap loads differ in two ways: the testbench runs the calibration divider and grounds the injector
channels, while the loop stops the divider and the injectors sit across the ILFD outputs. Which of the
two accounts for the offset was not measured. The loop testbench trims its preset vctrl in place.

### ILFD and output buffers

The divide-by-2 is a two-stage pseudo-differential ring of 12-fin slvt inverters, and each stage carries
a cross-coupled latch as strong as its forward pair. The ring supply is fed by a 6-bit DAC of binary
resistor legs (2 kΩ unit) behind PMOS switches with the full supply on their gates, so a switch offset
only changes its on-resistance. A 700 Ω bleeder to ground holds the low codes near the ring's threshold.
The legs follow vdd/R like the bias reference, which arrives at `ib` as a current into a diode. Each
output carries 350-fin NMOS and PMOS gate capacitors. Their capacitance moves against the device speed
across corners, so at one supply the ring's frequency spreads only from about 0.84 (ss) to 1.15 (ff) of
tt. A 5-fin lvt NMOS across each stage's outputs injects the VCO tap, and the two stages are driven by
opposite phases.

Under the ILFD testbench's copy of the VCO tap (from its low level, about 0.25 V at tt, to vdd) the lock
windows are codes 5 to 19, 5 to 14 and 4 to 11 at tt for 6.4, 5.6 and 4.8 GHz, 5 to 45, 5 to 24 and
4 to 15 at ss, and 5 to 13, 5 to 11 and 4 to 9 at ff. Codes above 45 are unused. At the 6.4 GHz
centre code the lock range reaches −22.5 % at tt, −10.5 % at ss and −34.5 % at ff on the low side, and
beyond +48 %, the end of the search, on the high side. The cell draws 0.83 mW at tt and swings 0.43 V.
At tt the transistor VCO at 6.38 GHz agrees with the testbench at the low edge but does not lock code 19.

Under mismatch the cell is far from its budget. The root sum of 15 mV on every device in turn is 4.53°
on one spacing at tt (4.08° at ss, 4.92° at ff), and the worst of 12 samples is 11.08° at tt. The
ring's own offsets dominate, because its crossings sit near threshold at a 0.43 V swing and the injector
corrects them only by about a tenth. Stronger injectors add their own offset and push the ss window off
the top of the code range. The five designs tried are recorded in
`doc/failures/ilfd-mismatch-budget.md`. Under the VCO's own tap the ss window reaches code 63 even
with this injector, and 4- and 3-fin injectors, which narrow it, still left samples there
(`doc/failures/ilfd-ss-window-vco-tap.md`).

Each output buffer AC-couples its two inputs into self-biased inverters (20 fF and 50 kΩ), so each
input sits at its own threshold and the first stage cancels its own offset. Two merge stages with weak
latches then average the edges of the two inputs, and a predriver and driver deliver the 20 fF load.
The outbuf bench puts 15 mV on every device in turn and adds the edge shifts as a root sum. Driven from
0.10 to 0.65 V it gives 0.47 ps on the rising and 0.48 ps on the falling edge at tt, 0.72 and 0.73 ps at
ss and 0.37 and 0.35 ps at ff. Driven from the ILFD's own outputs at tt (0.03 to 0.42 V, 65 ps edges)
the root sum is 1.03 ps, because the later stages see slower edges there. The divider taps I through a
buffer of its own, and one dummy buffer on Q gives every ILFD output the same three buffer inputs.

### Calibration path and divider

The calibration divide-by-2 is a C²MOS master-slave, not TSPC as planned, because it is clocked from
both vp and vn through gated NAND receivers and so loads them equally (0.234 fF each with the ÷2
running). The 2:1 mux into the divider is a transmission-gate pair. The divider is a four-flop TSPC
Johnson counter dividing by 6, 7 or 8 (msel = 0, 1, 2). After rst falls, fb rises on the second div_in
rising edge, or the third when rst falls within about 17 ps of an edge.

Every deck that contains the TSPC cells or the dynamic PFD sets `rshunt=1e10`, because their dynamic
nodes have no DC path and the operating point does not converge without it.

### PFD, pump and bias

The PFD is a dynamic three-state design with a NOR and two inverters in its reset path, one of them long
for the dead-zone delay (37.5 ps minimum pulse at tt). Its slip flag is a level, set when an up or dn
pulse outlasts an RC delay of about 100 ps.

The pump steers two sources between vctrl and an idle node. The down source sets Icp. The pump makes
its own reference, vdd/2 across a resistor of the filter's type, so Icp = 15 µA + 3 µA × code follows
vdd/R and Icp·R moves only with vdd. An amplifier holds the reference node at vdd/2 by driving the
common gate of 32 replica lines, and the down source is a set of lines on the same gate, ten always on
and the rest switched by the code bits. An amplifier moves the gate of the up source until the idle
node sits at vctrl, and the idle node only sits still when the up current equals the down current, so
the two sources match at whatever vctrl the loop holds. Each switch pair has a latch, so that an idle
switch opens only after its output switch has closed and the source nodes never float. During the
one-sided part of each pulse the idle node takes one source alone, so it carries 100 fF. With only its
wiring it swung 160 mV a pulse, and the down source left saturation, which cut the pump gain within
20 ps of lock to 15 % of Icp a picosecond (doc/failures/loop-pump-soft-zone.md). The pump makes its own
switch complements, and `upb` and `dnb` stay in the port list unused. Its preset closes transmission
gates from vctrl and the C1 node to vmid, which the bias cell drives from two followers.

The reason for the lines is mismatch. Every transistor carries one 15 mV offset whatever its size, and
the first pump ran its reference and mirrors in weak inversion at 1.5 µA a fin, where one offset moves
the current by 30 to 50 %. Icp at code 3 spread from 8.2 to 46.7 µA over twelve samples at tt. Now every
1.5 µA line is its own device with 0.1 V on its own source resistor, so one offset moves a line by
about 11 % and the lines of a source average. The amplifier's input pair is twelve devices a side. We
budget σ 3.9 % for the down current by hand (doc/failures/chargepump-icp-spread.md), and the up current
follows it through the idle amplifier's offset, about 15 mV, which adds about 1 %. The price is
compliance: the 0.1 V on each line's resistor makes the current fall by up to 25 % toward vctrl 0.15 V
(27 % at ss), against 14 % before. At 6.4 GHz lock lands between 0.25 and 0.33 V, where the sources are saturated.

In hold both switch pairs steer to the idle node and the idle amplifier keeps regulating, so the held
operating point is the idle one and release moves no charge beyond the pump's own mismatch. A diode copy
of the up source drives the up gate only while preset is high, at a cold start. A resistor in series
with the amplifier's compensation capacitor damps the idle loop, which rang for about 100 ns with a
15 ns period once pulses began (doc/failures/chargepump-idle-loop-ringing.md).

| Pump figure, chargepump bench | tt | ss | ff |
| --- | --- | --- | --- |
| Up/down mismatch, codes 0 to 15, 0.15 V to vdd − 0.15 V, no offsets (%) | 0.40 | 1.33 | 0.42 |
| Icp·R at code 5 (V) | 0.271 | 0.258 | 0.284 |
| σ of the up / down current at the landing, 12 samples (%) | 4.2 / 3.7 | 4.8 / 4.3 | 4.1 / 3.7 |
| Up and down current, lowest and highest sample (%) | −7.9 / +8.6 | −7.6 / +11.7 | −5.9 / +10.0 |
| Up/down mismatch at the landing, worst sample (%) | 2.0 | 3.1 | 1.7 |
| Charge moved by leaving hold, worst sample and level (fC) | −0.016 | −0.020 | −0.026 |

These are schematic figures of `benches/chargepump/run.py --corner <corner>` with and without
`--mismatch` (12 samples with 15 mV on every pump and bias device, code 3, at the loop's landing vctrl
of 0.255, 0.296 and 0.329 V). Under mismatch the worst up/down mismatch at the ends of the control
range is still 12.9 %, 31.3 % and 24.6 %.

## Controller

The controller is described in `doc/controller.md`. The rules that came out of the reviews and of the
first loop are built into it, and the logic bench holds each: the reference watchdog samples an 8-bit
Gray count of ref on fb falling edges, a preset that does not lock starts a bisection for a locked
code, the pump holds and the PFD is cleared around every divider restart, and the divider lock edges
are searched with the ILFD driven by the VCO.
