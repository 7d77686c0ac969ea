# Rates bench

The rates bench (`benches/rates/run.py`, bench `rates` at every corner) shows on transistors that the
outputs reach 2.4, 2.8 and 3.2 GHz. For each rate it sets the band, vctrl and ILFD code that the
controller's calibration would choose at the corner, runs the chain from the VCO to fb in one
transient, and checks clk_i, clk_q and fb there. The loop itself is not closed. vctrl is held at the
voltage where the VCO lands, which is where the locked loop would hold it.

## Chain deck

`benches/rates/rates.sp` wires the cells as the loop top does. The VCO drives the ILFD and the
calibration path, the ILFD drives the four output buffers (20 fF each), the tap buffer and the dummy
buffer, and the tap buffer drives the divider through the calibration path's mux. The bias cell feeds
the ILFD's tail DAC. In the run state the controller selects the ILFD path with the calibration
divider off, so `cal_sel` and `cal_en` are low, and `msel` is the rate code. The dummy buffer only
loads Q as the tap buffer loads I, so we keep its input stage alone (coupling capacitors, self-bias
resistors, first stage and second-stage gates), as the divider-and-buffer bench does. fb carries
0.5 fF for the PFD's fb input and the controller's fb counter. PFD, pump and filter are left out, and
vctrl comes from a source through 100 Ω.

Both rings start from a balanced operating point with a one-shot kick on vp and on ip, each node
carrying an equal device. The divider's clock input is held low while the operating point is found,
which it needs at ff (failure note "Chain without an operating point at ff"). The divider is held in
`rst` for four output periods, which gives it the four div_in edges that it needs and lets the ILFD
lock and the buffers' self-bias settle, and is then released, as the controller restarts it before the
run. fb rises on the second or third div_in edge after the release, and the window runs from that first
fb edge (fb1) to the next one (fb2). The run ends 60 ps after fb2 is due. The window holds one fb
period, because each further period costs 2.5 ns of the whole chain, about 12 CPU seconds a rate at tt,
which the bench's share does not hold. The deck measures the rising edges of fb, of vp over vn and of
clk_i and clk_q after the release, and `rouqabench/rates.py` judges them.

The chain runs at a 2 ps step at tt and ss and at 1.2 ps at ff, because every larger step stalled on a
tiny time step (failure note "Chain run stalling on a tiny step above 2 ps"). At 3.2 GHz that is 78
steps a VCO cycle.

## Operating point

### Band and vctrl

The controller counts fb through the calibration divide-by-2 with both filter nodes preset to vmid
(vdd/2). Its binary search finds r, the slowest band that still counts 64 in 64 reference cycles,
counts r + 1 as well, and keeps the band whose count is nearer 64. A tie keeps the band counted last
in the binary search, which is the odd one of the pair, and a band 15 that still counts 64 is kept
alone. We follow the same rule on frequencies from our own VCO decks, with the count taken as
floor(64 · f / (N · 400 MHz)).

`benches/rates/vco.sp` holds the VCO with the loads it has during the band search: the calibration
path in its divide mode into the divider's clock input, and the ILFD's injectors. The ILFD is off then,
with its ring at ground, so the deck keeps the injectors alone with their ring nodes grounded. Each
deck counts three VCO periods at vmid and three more at a second level 0.1 V away, below vmid where
the band is expected to run fast and above where it is expected to run slow. The first deck is
band 8, where the search starts. From then on the pair expected to bracket each target is guessed at
8.5 % a code from the nearest counted band, and counted, until every rate has its pair. At every
corner so far that took six or seven decks, run two at a time.

vctrl is read off the straight line through the band's two levels. When the line puts the target
outside the control range (0.15 V to vdd − 0.15 V), the loop could not lock in that band, and the
controller would time out and try the other band of the pair, so we do the same. A rate with no such
band is not reached, and the bench prints why.

The decks read the VCO 0.4 to 2.9 ns after its start, while the band bank is still settling (failure
note "VCO frequency in the loop testbench still drifting tens of nanoseconds after the start"), and
the controller counts for 160 ns after 20 ns at each band. Where the two counts of a pair lie about
equally far from 64, the product could keep the other band, which brackets the target as well. The
chain run checks the landing itself.

### ILFD code

The chain runs at the controller's preset, `preset_code(rate, band)` of `rtl/rouqa_tables.sv`, read
from that file. The controller starts its edge search there and runs at the midpoint of the two edges
it finds. We do not search the edges here, for these reasons:

- The preset table holds the recorded centre of the lock window for each rate and band found, so the
  preset is the code the controller aims at, within the table's spread.
- The row asks whether a rate is reached. A preset that locks puts a window around the start code,
  and the controller's midpoint lies between two locked codes of that window.
- Without mismatch the ILFD's quadrature hardly depends on the code inside its window. The chain runs
  below read within 0.1° of 90° at codes 7 to 36, and the bench checks lock and quadrature at the code
  it runs.
- The controller's edge search tests about a dozen codes a rate (13 at tt and 3.2 GHz), and a lock
  test on the divider-and-buffer bench's smaller deck costs 6 to 9 CPU seconds, so a search would take
  several times the bench's share.

A preset that does not lock makes the controller bisect the code range for a locked code. The bench
does not follow it there. It reports the rate as not reached, with the reason.

At ss the 6.4 GHz window runs to code 63 (failure note "ILFD window at ss reaches code 63 under the
VCO's own tap"), so the search upward from the
preset finds code 63 still locked. The controller then takes the top code as the high edge, since an
edge at the end of the range is the range end, and runs at (low + 63) / 2, rounded down. With the
divider-and-buffer bench's low edge of 8 that is code 35. The preset table treats the ss window the
same way (63 stands for its high edge), so its entry for band 0, where 6.4 GHz lands at ss, is 36, and
the bench runs there.

## Checks

A rate is reached when every check below holds in its chain run. `rates_reached` counts those rates.

| Check | Limit |
| --- | --- |
| VCO cycles between fb1 and fb2 | exactly N (12, 14, 16) |
| clk_i cycles between fb1 and fb2 | exactly N/2 |
| clk_i locked to half the VCO over the window | every period within 1 %, phase drift under 2 % of a period |
| VCO frequency over the window | within 1 % of 2 × rate (the landing tolerance) |
| clk_i frequency over the window | within 1 % of the rate |
| fb period | within 1 % of 2.5 ns |
| clk_q after clk_i, mean over the window | 90° ± 4°, the specification's quadrature limit |
| I to Q spacing, first against last in the window | moves by 1° or less |

Cycles are counted between borders placed half a cycle away from where the fb edges fall in the VCO
cycle on average, so a count cannot flip on an fb edge that sits on a VCO crossing. A swallowed pulse
reads N − 1. An ILFD that runs free moves fb with its own frequency, and it fails the lock check, the
count or the frequency. Swapped I and Q read 270°. `tests/test_rates.py` holds these cases, a slow
beat of 0.5 %, a VCO off by a factor of two and by 1.5 %, a spacing that still moves, a wrong divider
ratio, missing and garbled deck output, and the band rule in both orders and at its ties and ends.
`tests/test_rates_bench.py` runs the bench's landing around a stand-in for the VCO decks, with a band
that cannot reach its target inside the control range and a rate that no band reaches, and the bench
itself around stand-ins for the chain runs.

A rate whose chain gives too few edges to judge is not reached, and the bench prints why and goes on
with the other rates. A simulation that fails (an ngspice error, or a stall at the last step of the
list) ends the bench with a non-zero exit and no figures.

The VCO's band bank keeps drifting slowly through the run, and the loop would absorb that. The bench
prints the drift over the window (`vco_drift_*_pct`) without a limit of its own, since the frequency
checks already hold it.

## Figures

Each rate prints its figures with the rate's label (2g4, 2g8, 3g2).

| Figure | Meaning |
| --- | --- |
| `rates_reached` | rates that pass every check, 0 to 3 |
| `band_*`, `vctrl_*_v`, `code_*` | band, vctrl and ILFD code of the chain run |
| `f_out_*_ghz`, `f_vco_*_ghz` | clk_i and VCO frequency over the window |
| `quad_*_deg` | mean delay of clk_q after clk_i over the window, in degrees of a period |
| `count_*`, `count_i_*` | VCO and clk_i cycles between fb1 and fb2 |
| `fb_period_*_ns` | fb1 to fb2 |
| `settle_*_deg`, `lock_drift_*_deg`, `vco_drift_*_pct` | movement of the I to Q spacing, phase drift of clk_i against the VCO, VCO frequency change over the window |
| `reached_*` | 1 when the rate passes every check |
| `vco_decks`, `cpu_vco_s`, `cpu_chain_s`, `cpu_s` | VCO decks run, and the CPU seconds of ngspice by part and in all |

## Results

Runs of `taskset -c 0,1 python3 benches/rates/run.py --corner tt`, `ss` and `ff` at 3c3097b
(schematic, no mismatch), one corner at a time on two cores. The runs at b62b0d2 printed the same
figures to the last digit, CPU aside.

| Figure | tt | ss | ff |
| --- | --- | --- | --- |
| Rates reached | 3 | 3 | 3 |
| Band at 2.4 / 2.8 / 3.2 GHz | 9 / 7 / 6 | 4 / 2 / 0 | 15 (alone) / 14 / 12 |
| vctrl at 2.4 / 2.8 / 3.2 GHz (V) | 0.2856 / 0.2950 / 0.4034 | 0.3561 / 0.3154 / 0.2970 | 0.2145 / 0.3472 / 0.3301 |
| ILFD code (preset) | 8 / 10 / 14 | 9 / 14 / 36 | 7 / 8 / 11 |
| clk_i (GHz) | 2.4000 / 2.7961 / 3.1978 | 2.4005 / 2.8002 / 3.2008 | 2.3981 / 2.8015 / 3.2039 |
| clk_q after clk_i (°) | 89.97 / 89.93 / 90.01 | 89.91 / 89.98 / 90.06 | 89.97 / 89.97 / 89.99 |
| VCO and clk_i cycles between fb edges | 12, 6 / 14, 7 / 16, 8 | 12, 6 / 14, 7 / 16, 8 | 12, 6 / 14, 7 / 16, 8 |
| fb period (ns) | 2.5000 / 2.5031 / 2.5016 | 2.4994 / 2.4998 / 2.4995 | 2.5019 / 2.4985 / 2.4969 |
| I to Q spacing movement (°) | 0.016 / 0.156 / 0.123 | 0.150 / 0.017 / 0.213 | 0.041 / 0.128 / 0.018 |
| Phase drift of clk_i against the VCO (°) | 0.19 / 0.33 / 0.46 | 0.12 / 0.20 / 0.15 | 0.13 / 0.20 / 0.17 |
| VCO drift over the window (%) | −0.042 / −0.125 / −0.119 | −0.037 / −0.038 / −0.007 | −0.054 / −0.060 / −0.054 |
| Chain step (ps) | 2 | 2 | 1.2 |
| CPU, VCO decks / chain / all (s) | 22 / 77 / 99 | 20 / 76 / 96 | 22 / 122 / 144 |

The same runs on the VCO cell with the footer resistor (7fa52e5 and its regenerated tables, merged
onto b62b0d2 in a scratch copy) also reached all three rates at every corner. There 3.2 GHz landed in
band 5 at 0.2799 V (tt), band 0 at 0.2798 V (ss) and band 12 at 0.3736 V (ff), 2.4 GHz at ff in band
15 at 0.2801 V, and the runs took 76, 96 and 118 CPU seconds.

The bench's share is 100 CPU seconds a corner. The bench took these CPU seconds in all, run by run,
with the other cores of the machine busy with other work (the VCO decks' windows grew at b62b0d2):

| Run | tt | ss | ff |
| --- | --- | --- | --- |
| f0cbc46 | 93 | 89 | 146 |
| b62b0d2 | 104 | 75 | 109 |
| fa29b1c | 66 | | |
| 3c3097b | 99 | 96 | 144 |

tt and ss sit at the share, and ff exceeds it, because its chain runs need a 1.2 ps step. The chain
costs about 5 CPU seconds a simulated nanosecond at tt and 6 to 8 s at ff, its operating point
included, and a rate needs 4.75 to 5.48 ns (four output periods before the restart, up to three until
fb1, the 2.5 ns window and 60 ps). A VCO deck costs 2 to 4 s. At ff 2.4 GHz lands in band 15, the
slowest band, at 0.214 V, 64 mV above the bottom of the control range.
