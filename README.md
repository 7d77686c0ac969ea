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

RESULTS_TABLE

Rows that are not met, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Running it

The project needs ngspice 45, the ASAP7 PDK under `$PDK_ROOT` and the `signoff` command. On a fresh
machine of this kind, the closed loop at the typical corner with its plot (about 25 minutes on two
cores) is run with

    make setup loop

and the tests, which run the measurement tests and then the whole sign-off, with

    make setup test

`bash .ci/run` does the second after installing what it needs. Single block testbenches run as
`make bench-vco CORNER=ss` and so on.

## Sign-off

`signoff` is a tool the project needs. `signoff run signoff/rouqa.toml` runs the project's testbenches
at the corners of the locked limits file and judges every row. Only a last line of SIGNOFF PASS means
signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the
expected verdict for this revision.

## Closed-loop run time

FORM_PARAGRAPH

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
