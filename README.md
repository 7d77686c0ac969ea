# Rouqa

Rouqa is a quadrature clock generator IP for the write-clock path of a wide stacked-memory interface,
on the ASAP7 FinFET PDK at 0.7 V. From a 400 MHz reference it delivers four phases (I, IB, Q, QB) at
2.4, 2.8 or 3.2 GHz. It is an integer-N charge-pump PLL whose three-stage ring VCO runs at twice the
output rate. An injection-locked two-stage ring divides the VCO by two and gives the quadrature phases
directly, and its tail-current code is centred between its two lock edges. This revision is the first
closed loop: every analog block exists as a transistor-level first cut and the loop locks at the typical
corner. The controller, the real-number model, output gating and the noise budget come next.

## Block diagram

```
 ref ──> pfd ──up/dn──> chargepump ──> loopfilter ──vctrl──> vco (band[3:0]) ──vp/vn──> ilfd (dac[5:0])
          ^               ^ icp[3:0], hold, preset                │                        │ ip in qp qn
          │               │ ibcp, vmid                            └──> calpath (÷2) ──┐    v
          │             bias ──ibdiv──────────────────────────────────> ilfd           │  outbuf x4 ──> clk_i clk_ib clk_q clk_qb
          └── fb 400 MHz <── divider ÷6/7/8 <── div_in (mux) <── i_tap <── outbuf (tap on I)
```

The cells are listed with their ports in [circuits/README.md](circuits/README.md), and the loop top is
`circuits/rouqa_core.sp`. Each cell is a hand-written ngspice subcircuit with the reason for every
device size beside it.

## Results

Every figure below names the run that made it. "Schematic" means transistor-level ngspice on the
pre-layout netlist with the corner's wire load; "fitted model" means a behavioural block fitted to a
transistor testbench at the same corner.

| Figure | tt | ss | ff | Limit | Run and source |
| --- | --- | --- | --- | --- | --- |
| Settled phase error, last 20 cycles (ps) | 0.15 | 0.22 | 0.015 | ≤ 25 | settling run of the loop bench (transistor pump, fitted oscillator) |
| Phase error at the start (ps) | 150.1 | 150.4 | 150.5 | ≥ 100 | settling run of the loop bench |
| Settling to within 2 ps (ns) | 548 | 615 | 418 | | settling run of the loop bench |
| VCO cycles per reference cycle minus 16 | 0 | 0 | 0 | 0 | transistor run of the loop bench (schematic) |
| Pump charge opposes the error (1 if so) | 1 | 1 | 1 | 1 | both runs of the loop bench |
| Supply power at 3.2 GHz (mW) | 4.44 | 3.16 | 6.39 | ≤ 24 at tt | transistor run of the loop bench (schematic) |
| Settled phase error, divider wire load doubled (ps) | 0.15 | | | ≤ 25 | settling run of the loop bench at wire_div = 2 |
| Lowest VCO frequency (GHz) | 2.84 | 1.84 | 4.56 | ≤ 4.8 | `benches/vco/run.py` (schematic) |
| Highest VCO frequency (GHz) | 10.53 | 6.94 | 16.18 | ≥ 6.4 | `benches/vco/run.py` (schematic) |
| Least overlap of adjacent bands (%) | 11.7 | 6.4 | 18.3 | ≥ 0.1 | `benches/vco/run.py` (schematic) |
| Largest band step over smallest fine range | 0.44 | 0.62 | 0.32 | ≤ 0.67 (plan) | `benches/vco/run.py` (schematic) |
| Local Kvco over its mid value, every band | 0.89 to 1.09 | 0.88 to 1.10 | 0.79 to 1.19 | 0.7 to 1.3 (plan) | `benches/vco/run.py` (schematic) |
| Drift from −40 to 110 °C at fixed vctrl (%) | −3.65 | −4.85 | −4.67 | 4 (plan) | `benches/vco/run.py` (schematic) |
| ILFD lock edges at 6.4 GHz, VCO drive (code) | 5 to 21 | 13 to 30 | 1 to 16 | inside 0 to 63 | loop bench characterisation (schematic) |
| ILFD lock range at the centre code (%) | −48 / +34 | −18 / +11 | beyond ±64 | beyond ±10 (plan) | `benches/ilfd/run.py --all-rates` (schematic, rail-to-rail drive) |
| Output duty, all four phases (%) | 50.26 | 49.23 | 50.53 | 47 to 53 | `benches/outbuf/run.py` (schematic, no mismatch) |
| Edge shift from 15 mV on one buffer input device (ps) | −0.47 | −0.45 | −0.33 | | `benches/outbuf/run.py` (schematic) |
| Icp·R at pump code 5 (V) | 0.279 | | | | `benches/bias/run.py` (schematic) |
| Closed-loop bandwidth and peaking, nominal | 9.5 MHz, 0.74 dB | | | 5 to 15 MHz, ≤ 1.5 dB | `benches/loop/design.py` (linear model with measured Kvco) |


The loop figures come from `python3 benches/loop/run.py --corner X` on this revision, run outside CI.
At tt the count, correction and power are those of the whole-transistor run described under
"Closed-loop run time". At ss the transistor run started 120 ps from lock, before that start was cut to
40 ps (see `doc/failures/loop-count-during-correction.md`), and at ff the same 120 ps start gave a count of 1. The ff count of 0 is from the sign-off run of `bash .ci/run` in a clean clone, which used the 40 ps start at every corner and ended SIGNOFF OPEN with 10 of 34 rows passed, lock_typical among them. The VCO, ILFD and buffer figures
come from the block testbenches named in the table, and the bandwidth from the linear model with the
measured Kvco. Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI
prints.

## Running it

The project needs ngspice 45, the ASAP7 PDK under `$PDK_ROOT` and the `signoff` command. On a fresh
machine of this kind, the closed loop at the typical corner with its plot (about 25 minutes on two
cores) is run with

    make setup loop

and the tests, which run the measurement tests and then the whole sign-off, with

    make setup test

`bash .ci/run` does the second after installing what it needs. Single block testbenches run as
`make bench-vco CORNER=ss` and so on. The lock transient plot (`doc/lock_transient.png`) is made by
`make loop`, and the tuning curves (`doc/vco_tuning.png`) by `make bench-vco plots`.

## Sign-off

`signoff` is a tool the project needs. `signoff run signoff/rouqa.toml` runs the project's testbenches
at the corners of the locked limits file and judges every row. Only a last line of SIGNOFF PASS means
signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the
expected verdict for this revision.

## Closed-loop run time

The whole transistor loop holds about 450 BSIM-CMG devices, and ngspice spends about 16 ms of CPU a
time step on it at tt (trap integration, 2 ps maximum step, one thread). A probe of 17.5 ns took 140 to
160 s. Settling from the 150 ps step takes about 550 ns, so the all-transistor settling run
(`python3 benches/loop/run.py --corner tt --form full --stop 0.6e-6`) took 4410 s (73.5 minutes) of ngspice CPU for 0.6 µs at tt, on top of 23 minutes of
characterisation. It settled from 149.7 ps to a lock error of 3.2 ps over its last 20 cycles with a
count error of 0, a correction of the right sign and 4.44 mW. That run started before the in-place vctrl
trim was added, so its VCO began about 1 % fast, and the loop pulled that in too.
That is far over the 25 minutes a corner allowed in CI, so the signoff bench `loop` uses the
specification's two-run form at every corner. Each figure of the bench names its run:

- The settling run keeps the bias, PFD, pump and filter on transistors and replaces the VCO, ILFD,
  buffers, calibration path and divider by one phase integrator whose frequency follows the VCO
  testbench's tuning row for the chosen band at that corner. It starts at the locked vctrl with fb
  150 ps behind ref and runs 0.8 µs. `lock_error_ps` and `start_error_ps` come from it. At tt it took
  about 11 CPU minutes.
- The transistor run puts every block on transistors in the loop top, trims vctrl in place until the
  VCO is within 0.1 % of 6.4 GHz, and runs ten reference cycles from lock with fb 40 ps ahead of ref.
  `count_error`, `power_mw` and the transistor half of `correction_sign` come from it. At tt it took
  about 7 CPU minutes.

Both runs start from presets found at the corner by the block testbenches: the band and vctrl from the
VCO tuning sweep, and the ILFD code centred between the lock edges found with the transistor VCO
driving the ILFD. A whole loop bench took about 40 CPU minutes and 21 minutes of wall time at each corner
on this machine.


## Repository

| Path | Contents |
| --- | --- |
| `circuits/` | one subcircuit a cell, and the loop top |
| `benches/<cell>/run.py` | block testbenches, each printing its figures as `name = value` |
| `benches/loop/run.py` | the closed loop (signoff bench `loop`) |
| `benches/loop/behavioural.py`, `standins.sp` | the first loop on behavioural stand-ins, used to settle the loop parameters |
| `benches/loop/design.py` | loop filter from the linear model |
| `rouqabench/` | simulation driver and measurement code |
| `tests/` | tests of the measurement code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review table, design notes, failure notes and plots |
