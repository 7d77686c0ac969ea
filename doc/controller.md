# Controller

The controller (`rtl/rouqa_ctrl.sv`) is a small synchronous block clocked by the 400 MHz reference. It
powers the loop up, picks the VCO band, locks the loop through the calibration divider, finds the two
lock edges of the ILFD tail code with the VCO held, and then runs the loop through the ILFD at the
midpoint of those edges. Its analog controls are static levels from flops, so none of them glitches.
Two counters run on other clocks: the fb edge count runs on fb, and the reference watchdog samples a
count of ref on fb. The DAC width is the parameter `DAC_BITS` (6 today, 7 for the next ILFD), and it
sets the width of `dac`, of the DAC and EDGES fields and of every code the search handles.

## Ports

| Port | Direction | Meaning |
| --- | --- | --- |
| `ref_clk` | in | reference, 400 MHz |
| `rst_n` | in | power-on reset, low active, asserted asynchronously and released on ref |
| `fb` | in | divider output |
| `slip` | in | PFD flag, set by an up or dn pulse wider than about 100 ps and cleared by a narrower one |
| `ref_lost` | in | refmon flag, latched until `out_en` is low (tie low where there is no refmon) |
| `reg_addr`, `reg_write`, `reg_wdata` | in | register port, written on the rising edge of ref |
| `reg_rdata` | out | read data, following `reg_addr` without a clock |
| `en_bias`, `en_vco`, `en_ilfd` | out | block enables |
| `band[3:0]` | out | VCO band, a higher code is slower |
| `dac[DAC_BITS-1:0]` | out | ILFD tail code |
| `icp[3:0]` | out | pump code, Icp = 15 µA + 3 µA × code, from the pump table by band |
| `msel[1:0]` | out | divider ratio 6 + msel, equal to the rate |
| `cal_sel`, `cal_en` | out | calibration ÷2 into the divider, and its enable |
| `hold`, `preset` | out | pump on hold, filter nodes tied to vmid |
| `div_rst` | out | high holds the divider count |
| `pfd_clr` | out | high holds both PFD flip-flops reset |
| `out_en` | out | output gates open |
| `locked`, `cal_done`, `cal_fail` | out | status, also in STATUS |

After reset every output has a defined value: the enables, `out_en`, `preset`, the status and `dac`
are 0, `band` is 8, `icp` is the table's code for band 8, `msel` is 0, and `cal_sel`, `hold`, `div_rst`
and `pfd_clr` are 1.

## Sequence

A write of CTRL with enable set starts the sequence from the off state. While it runs, a write with the
start bit or with a new rate restarts it, and a write with enable clear turns the loop off.

| Step | What happens | Reference cycles |
| --- | --- | --- |
| Start | bias and VCO on, ILFD off, calibration path selected, pump on hold, PFD cleared, both filter nodes preset to vmid, band 8 | 40 |
| Band search | divider released on the calibration path, fb counted for 64 cycles after 8 of settling at each band, four binary steps and then the other of the two bracketing bands | 5 × 72 |
| Reference lock | preset released, divider restart, loop closed through the calibration path until four clean lock windows in a row; 800 cycles (2 µs) without lock tries the other bracketing band after a fresh preset, and a second time-out sets `cal_fail` | 5 + acquisition + 128 to 160 |
| Divider setup | pump on hold and PFD cleared, divider held, ILFD on at the preset code, divider moved onto the ILFD | 18 |
| Edge search | at each code the divider restarts on a ref edge, 8 cycles of settling, then fb is counted for 32 cycles (twice when the first count is not exact) | 40 a locked code, 72 an unlocked one |
| Run | code set to the midpoint, divider restart, loop closed through the ILFD, `out_en` and `locked` raised after four clean lock windows in a row | 13 + acquisition + 128 to 160 |

With the edges of the tt 6.4 GHz window (8 and 21) and the preset 16 the edge search takes 13 codes, 5
of them unlocked, which is 680 cycles (1.7 µs). Around the real-number model with the logic bench's
tt-like case values, the cold start from the CTRL write to `out_en` took 4.04, 4.08 and 4.16 µs at 2.4,
2.8 and 3.2 GHz. It took 4.06 and 4.52 µs when the ILFD window lay below and above the preset, and
5.02 µs with a 7-bit DAC whose window runs from about code 63 to 109 (`benches/logic/run.py` at
507df7f). The model bench measures the cold start at each corner with the loop's own fitted values.

### Counting fb

fb advances a 10-bit Gray counter on its own rising edges. The count is sampled on the falling edge of
ref through two flops and turned back into binary on the next rising edge. In lock every fb edge sits
within a few tens of picoseconds of a rising ref edge, which is half a period from the sampling edge, so
a locked loop reads exactly 32 in a 32-cycle window at any skew within about ±1 ns. Out of lock the Gray
code keeps a sample taken during an fb edge within one count. Ten bits hold the band search's largest
count, 216 in 64 cycles from the fastest band at ff (16.2 GHz ÷ 2 ÷ 6), without wrapping.

A window is clean when it counts exactly 32 and no slip was seen in it. Lock needs four clean windows
in a row, because the filter's slow tail (R·C1 = 231 ns) keeps vctrl away from vc1 for a while after
the first one, and the pump's hold would then move the VCO. The PFD holds slip high for as long as the
loop keeps slipping, so its level is synchronised and read in every cycle. slip also clocks a toggle of
its own, which catches a lone slip far shorter than a reference period.

### Band search

The binary search finds r, the slowest band that still counts 64 or more at vmid. The first trial is band
8, and each step keeps its bit when the band counts at least 64. Bands r and r + 1 then bracket the
target, and one of them was the last trial, so only the other is counted. The band whose count is
nearer 64 is kept, and a tie keeps the one counted last in the binary search. When band 15 still counts
64 or more, it is kept alone and has no other band to try.

### Reference lock and time-out

We hold the preset through the whole band search, so the loop starts from vmid on both filter nodes.
If 800 cycles pass after the divider restart without four clean windows in a row, the preset is applied
again for 40 cycles, the other bracketing band is selected and the restart is repeated. A second
time-out ends in the fail state with `cal_fail` set and `out_en` low.

### Edge search

The pump holds the VCO at the locked frequency while the ILFD is searched. A locked ILFD counts exactly
32. An unlocked one runs at its own frequency, so its count differs, and a count above 32 means it runs
fast (the code is too high). Every code is counted once and, when that count is not 32, counted again
before it is called unlocked, so an unlocked code costs two windows.

The first code is PRESET[rate][band found]. If it is unlocked, a bisection over the whole code range
looks for a locked code, using the sign of the second count to choose the half. It ends in the fail
state with `cal_fail` set when the range is empty, after at most DAC_BITS + 1 codes. From the locked
code the low edge is found by stepping down 1, 2, 4, 8 and more codes until a code is unlocked and then
halving the gap between the last locked and the first unlocked code, and the high edge the same way
upward. Each edge is the last locked code. An edge at code 0 or at the top code means that the window
reaches the end of the range, and the edge found is then the range end. The code used is
(low + high) / 2, rounded down, and EDGES holds both edges.

Every code starts with a divider restart on a ref edge. An unlocked code lets fb slide against ref, and
without the restart a later locked code could leave its fb edges next to the sampling edge, where we
would read 31 or 33.

### Divider restart and the PFD

Every divider restart is wrapped in the same order. `hold` rises first, `pfd_clr` follows on the next
falling edge of ref, and `div_rst` rises on the rising edge after that. `div_rst` stays high for 5
cycles, far more than the four div_in edges the divider needs. `pfd_clr` falls on the falling edge of
ref half a cycle before the restarting edge, and `div_rst` and `hold` fall together on that rising edge.
The PFD is therefore armed with no ref edge pending, and the first fb edge meets the ref edge that
restarted the divider.

### Run, loss of lock and disable

`cal_done` rises when the run restart begins, and `out_en` and `locked` rise after four clean windows in
a row. Loss of lock is armed only once `locked` is up. From then on a window that does not count
exactly 32, or slips seen in two windows in a row, drops `out_en` and restarts the sequence from Start.
A run that does not reach four clean windows in a row within 800 cycles ends in the fail state.

Every stop drops `out_en` first and turns the ILFD off two reference cycles later. A disable also turns
the VCO and the bias off at that point, and a restart goes on to Start with the VCO running.

### Loss of the reference

refmon stops the outputs within four reference periods on its own. The controller sees the loss twice.
`ref_lost` is read while `out_en` is high in the run state, and the watchdog covers every enabled
state but the fail state, which holds the divider and waits for a register write. When either fires,
`out_en` drops, the ref_lost bit of STATUS is set and the sequence restarts. The controller runs on ref,
so it acts when the reference returns.

The watchdog keeps an 8-bit Gray count of ref and samples it on fb falling edges through two flops. A
run of 8 equal samples in a row flips a toggle, which the ref domain reads as an event. The widths come
from the fb rates that any step can produce:

- fb faster than ref repeats a sample at most ceil(f_fb / f_ref) times. The fastest fb is the fastest
  divider input ÷ 6, 1.35 GHz, so at most 4 samples repeat, and one more when a sample resolves late or
  fb has just restarted. Eight leaves room.
- fb slower than ref gives a new sample every time until its period reaches 255 reference periods
  (1.57 MHz). The slowest fb of the calibration path is the lowest band at ss (1.84 GHz ÷ 2 ÷ 8, 115 MHz).
  An ILFD below its window runs slower as its code falls, down to the starvation edge, and it would
  have to oscillate below 12.5 MHz to alias, far below any lock window (the ILFD bench records its free
  running frequency at the codes it tests, not at code 0). An fb at half the reference rate, which a
  one-bit toggle reads as constant, advances the count by two each sample.
- fb that stops gives no samples and no event. The lock windows catch a dead fb.

## Registers

The register port is written on the rising edge of ref and read without a clock. Unused addresses read
0.

| Address | Register | Bits | Access | Reset | Meaning |
| --- | --- | --- | --- | --- | --- |
| 0 | CTRL | 0 | read/write | 0 | enable |
| | | 2:1 | read/write | 0 | rate: 0 = 2.4 GHz, 1 = 2.8 GHz, 2 = 3.2 GHz; a write of 3 is stored as 2 |
| | | 3 | write | 0 | start: 1 restarts the sequence, reads 0 |
| | | 4 | read/write | 0 | override: the ILFD runs at the forced DAC code with no edge search |
| 1 | STATUS | 0 | read | 0 | locked |
| | | 1 | read | 0 | cal_done |
| | | 2 | read | 0 | cal_fail |
| | | 3 | read | 0 | ref_lost, set by the watchdog or refmon, cleared by a write of CTRL |
| | | 7:4 | read | 8 | band |
| 2 | DAC | DAC_BITS−1:0 | read/write | 0 | reads the code on `dac`; a write sets the forced code used with override |
| 3 | EDGES | 7:0 | read | 0 | low lock edge of the last search |
| | | 15:8 | read | 0 | high lock edge of the last search |
| 4 to 7 | ICP_TABLE | 15:0 | read | table | pump codes of bands 4k to 4k + 3 at address 4 + k, band 4k in bits 3:0 |
| 8 | PRESET_INDEX | 3:0 | read/write | 0 | band of the PRESET entry to read |
| | | 5:4 | read/write | 0 | rate of the PRESET entry to read; 3 is stored as 2 |
| 9 | PRESET | 5:0 | read | table | PRESET[rate][band] at the index |

## Tables

`rtl/rouqa_tables.sv` is generated by `scripts/make_tables.py` (`make tables`) from
`scripts/table_figures.txt`, a committed list of recorded bench figures, each with the run that made it.
The generator runs no bench. Both tables are fixed in the RTL.

The pump table keeps Icp·Kvco/N at the loop's design point, 24 µA with 3.12 GHz/V at 6.4 GHz (N = 16).
Because f = N · 400 MHz, Icp·Kvco/N is Icp times the band's Kvco/f, times 400 MHz. A band's Kvco/f is
its average slope over the control range, 0.15 V to vdd − 0.15 V, over its mid frequency, from the band
ends of `make vco-sweep` at tt, ss and ff. Each band uses the corners where it brackets one of the three
VCO frequencies (ss uses bands 0 to 5, tt bands 4 to 10 and ff bands 10 to 15, so bands 4, 5 and 10
average two corners), and a band that no corner uses would take all three. The code is Icp/3 µA − 5,
rounded and held within 0 to 15.

The preset table gives the centre of the ILFD lock window for each rate and band found. The band found
at a corner measures how fast the rings run there. For each corner and rate the generator finds the
fractional band whose mid-control frequency is the VCO frequency, and pairs it with the centre of that
corner's lock window. For each band it interpolates linearly between the corners and holds the end
values beyond them. At 6.4 GHz the windows come from the divider-and-buffer bench, which drives the
ILFD with the VCO's own tap. At 5.6 and 4.8 GHz only the ILFD bench's testbench tap is recorded. The ss
window at 6.4 GHz runs into code 63, so 63 stands for its high edge there. The generator fails when a
band that brackets a frequency at a corner would get a preset outside that corner's window. With a
7-bit DAC the same table serves, because the step of the DAC stays the same and the range only extends
upward.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Pump code | 5 | 4 | 4 | 3 | 3 | 2 | 2 | 2 | 2 | 2 | 1 | 1 | 1 | 1 | 1 | 1 |
| Preset, 2.4 GHz | 10 | 10 | 10 | 10 | 9 | 9 | 9 | 8 | 8 | 8 | 7 | 7 | 7 | 7 | 7 | 7 |
| Preset, 2.8 GHz | 15 | 15 | 15 | 14 | 13 | 12 | 11 | 10 | 9 | 9 | 9 | 9 | 8 | 8 | 8 | 8 |
| Preset, 3.2 GHz | 36 | 33 | 28 | 24 | 20 | 16 | 14 | 14 | 13 | 12 | 12 | 11 | 11 | 11 | 11 | 11 |

The vco testbench lands the VCO's 6.4, 5.6 and 4.8 GHz (the 3.2, 2.8 and 2.4 GHz rates) in bands 5, 7
and 9 at tt, 0, 2 and 4 at ss, and 12, 14 and 15 at ff (schematic, its runs by `scripts/crossings.py` at
7c76137; Block testbenches at the crossings, Figures, vco, resistor-footer cell). At tt those bands take code 2
(21 µA). Bands 0 to 4 take codes 5 to 3 to raise the loop gain at ss, where Kvco/f is lower, and bands
10 to 15 take code 1 to lower it at ff. The table tells the corners apart only through the band found,
so the trim works only while the band found follows the transistors. With the passives crossed
against them the band moves with R instead, because the VCO's fixed current follows 1/R. In the same
runs ss_rc_low (ss transistors, R and C at −20 %) lands the three frequencies in bands 6, 8 and 10,
which take codes 2, 2 and 1 against ss's 5, 4 and 3, and ff_rc_high (ff transistors, +20 %) lands them
in bands 5, 7 and 9, which take code 2 against ff's 1. There the table lowers the loop gain where Kvco/f
at the 6.4 GHz landing is lowest (0.304 per volt at ss_rc_low) and raises it where it is highest (1.044
per volt at ff_rc_high).

## Verification

| Check | Command | Result on this revision |
| --- | --- | --- |
| Reset test, DAC_BITS 6 and 7 | `make ctrl-reset` | `x_outputs = 0` of 1764 and 1770 bits checked |
| Synthesis, no latch, DAC_BITS 6 and 7 | `make rtl-synth` | passes; 2134 and 2287 generic cells, 291 and 302 flops, no latch |
| Table generator | `python3 -m pytest tests/test_tables.py` | 15 passed |
| Logic bench around the real-number model | `python3 benches/logic/run.py` at 507df7f | `failures = 0`, `cal_fail_gated = 1`, `x_outputs = 0`, 39 CPU s |
| Logic bench with `tests/faults/ctrl_edge_keeps_unlocked.patch` applied to a copy | same | `failures = 111`: ten cases (the three cold starts, both presets, the 7-bit DAC, half rate, acquisition, reference loss and disable) and all 101 skew steps read the high edge one code high |

The reset test runs two controllers side by side. One gets a reset pulse while ref runs, and the other
holds its reset low from time zero. Both are checked in reset, 16 cycles after its release and after a
band search, and every bit of `reg_rdata` is read at all 16 addresses each time. fb follows the divider
in it and stands still while `div_rst` is high.
