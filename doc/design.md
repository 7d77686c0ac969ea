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
The model bench that holds them at every corner is not built yet.

The loop was first closed on behavioural stand-ins (`benches/loop/behavioural.py`). With stand-ins
for every block it settled from a 150 ps step in about 495 ns. Swapping in the transistor PFD, pump,
filter and bias left a static phase offset of about −10 ps (fb early), cut the charge of the first four
cycles by 19 % and slowed settling by about 65 ns. The VCO, ILFD, buffers, calibration path and
divider were then swapped in together in the loop top. Two things broke on that swap, and both are
recorded in `doc/failures/`: the ILFD's lock window under the real VCO drive is not the one its own
testbench finds, and a PFD that has seen a lone edge pairs every later edge one cycle off.

## Blocks

### VCO

Three pseudo-differential inverter stages with cross-coupled latches share one footer-starved virtual
ground. A fixed mirror sets most of the current and two control devices on vctrl (an NMOS that adds
current and a PMOS that takes it away) give the fine tuning. The NMOS carries the slope in the upper
half of the range and the PMOS in the lower half, so local Kvco stays within 0.89 to 1.09 of its mid
value at tt over 0.15 V to 0.55 V. The fixed reference is a resistor into a diode whose current rises
with temperature, which holds the drift at fixed vctrl to 3.7 % from −40 to 110 °C at tt.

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

The divide-by-2 is a two-stage pseudo-differential inverter ring with latches, supplied through a PMOS
header that the 6-bit tail DAC controls. An NMOS across each stage's outputs injects the VCO tap, and the
two stages are driven by opposite tap phases. The DAC reference arrives from the bias cell as a current
sunk from a diode at `ib`.

The loop testbench finds the lock edges with the transistor VCO driving the ILFD inside the loop top,
because the injector never turns fully off under a tap that sits at 0.25 V. With the first ILFD cut this
moved the window far enough that the testbench's centre code did not lock in the loop. With the present
cell the two agree closely at tt: codes 5 to 21 under the VCO drive (loop testbench) against 5 to 19
with the rail-to-rail drive of the ILFD testbench. The lock range at the centre code is −48 % to +34 % at
tt and −18 % to +11 % at ss. At ff it passes ±64 %, the end of the search, because the ring current at
the centre code is small and the injection dominates.

Each output buffer AC-couples its inputs into self-biased inverters, so each input sits at its own
threshold and the first stage cancels its own offset. A 15 mV offset on one input device moved that
buffer's edge by 0.44 ps at tt. The divider taps I through a buffer of its own, and one dummy buffer on
Q gives every ILFD output the same three buffer inputs.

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
pulse outlasts an RC delay of about 100 ps. The pump steers mirrored DAC currents (15 µA + 3 µA × code)
between vctrl and a replica-held idle node. Its preset closes transmission gates from vctrl and the C1
node to vmid, which the bias cell drives from two followers. The bias cell holds vdd/2 across a resistor
of the filter's type, so the pump and ILFD currents follow vdd/R.

## Controller rules not built yet

The controller is not built. The following rules came out of the reviews and of this loop, and each is a
row of the pending list.

- The reference watchdog samples a Gray-coded count of ref, not a one-bit toggle. During the divider
  edge search an unlocked ILFD can put fb near half the reference rate, where a toggle sampled on fb
  reads the same value every time and the sequence restarts for ever.
- When the divider preset does not lock, the scan runs outward from the preset, and the cold-start
  budget counts two windows for each unlocked code. Resistors at +20 % with typical transistors move the
  ILFD lock window by several codes while the VCO band barely moves.
- Around every divider restart the pump holds and the PFD is cleared, so the first fb edge meets its own
  ref edge.
- Divider lock edges are searched with the ILFD driven by the VCO, since the tap does not swing rail to
  rail.
