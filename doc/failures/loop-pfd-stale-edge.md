# Transistor loop pumped the wrong way after a clean release

## Symptom

With the whole loop on transistors at tt, the pump was released 120 ps after the ILFD and divider
had settled, with fb 120 ps ahead of ref. Instead of short dn pulses, up stayed high for about 2.3 ns
of every cycle, vctrl rose by 85 mV in the first cycle and the loop slipped (count error 1, correction
of the wrong sign).

## Cause

ref had been running while the divider sat in rst, so the PFD held a lone ref edge with up high. The
first fb edge cleared it, and from then on each ref edge was paired with the next fb edge, 2.38 ns
later, instead of the fb edge 120 ps before it. A three-state PFD that has seen a lone edge keeps that
pairing while the phase offset stays small, so the run was one cycle off for good. The PFD cell itself
behaves as designed. The product meets the same order when the controller restarts the divider, and
the controller (not built yet) must then leave the PFD idle before the first fb edge. That rule is on
the pending list.

## Fix

The loop testbench keeps ref low until the first intended pair, so the PFD starts idle and the first
fb edge after the divider restart meets its own ref edge. A first run with the pump held finds that fb
edge, and the second run places the first ref edge from it.

## Run

Single-deck runs of the PFD alone with fb held low for 10 ns while ref runs (outside CI), and
`python3 benches/loop/run.py --corner tt`.

## Later

The PFD now has a clear input (pfd_clr on the loop top). While it is high, both sides stay reset and
an edge sets nothing, so the controller holds it with the pump around every divider restart, and the
transistor run of the loop bench does the same.
