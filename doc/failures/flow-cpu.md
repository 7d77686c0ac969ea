# Flow bench over its CPU share

**Symptom.** Bench `flow` took 776 CPU s a run against its share of 450 s, and its planted fault runs
it once more. The steps' own logs held 741 s of it, and detailed routing alone 519 s.

**Cause.** Two things cost most of the time. The first could be cut by a flow setting, and the second
only made cheaper.

1. Pin access. Global routing and then detailed routing each analyse the access points of every
   instance. With the cells abutting in their rows, the router also works out the access patterns of
   each group of neighbours (1784 groups), and that took 64 s in global routing and 58 s again in
   detailed routing.
2. Three full passes of the detailed router. The stock router rips up and reroutes every net in its
   first three iterations. It stops early only when an iteration ends with no violation, but on this
   design the first one always left 490 to 790 violations (mostly end-of-line keep-out, short and
   recheck markers on M2 and spacing on M3). The first two passes cost 141 to 245 s each, the second
   one more than the first, and the third 57 to 85 s. None of the placement, synthesis or
   global-routing settings below brought the first pass anywhere near zero.

**Fix.** `flow/config.mk` now pads every cell by two sites a side in global placement and one in
detailed placement, detailed routing reuses the access points of global routing (`-no_pin_access`),
and abc maps with its area script (`ABC_AREA`). Pin access fell from 64 s to 15 s in global routing
and is gone from detailed routing. With the cells padded, the area script's netlist (9236 cell pins
instead of 9408) cut the router's first pass from about 195 s to about 145 s. Bench `flow` took
683.5 CPU s at 4776f6b (padding and `-no_pin_access`) and 613.7 s at 96fcbac (and the area
script), against 802.1 s for the configuration before, run beside them. The six rows are met with
the same RTL and constraints ("Controller through the stock flow", Results). The run is still about
165 s over its share, almost all of it in the router's three full passes. Meeting 450 s needs either
a first pass that ends clean or a much cheaper pass, and no setting tried here gives either.

## Attempts

Unless the table says otherwise, each run is bench `flow` on a copy of the tree at 21e478c with the
settings named, pinned to one core, four runs side by side. The CPU of the steps is user plus system
time from their own logs, and pin access and the passes are the router's own CPU lines. Runs side by
side scatter by about 10 %, so differences under 30 s are not taken as real. DRT passes are the first
three iterations of detailed routing, with the violations after each.

| Run | Setting | Pin access (GRT, DRT) | DRT passes | Steps in all | Bench | Rows |
| --- | --- | --- | --- | --- | --- | --- |
| earlier bench run (3b73b51) | none | 64 s, 58 s | 163 s (764), 171 s (96), 85 s (49), 27 s (0) | 741 s | 775.9 s | met |
| a | `ABC_AREA = 1` | 63 s, 71 s | 177 s (487), 234 s (44) | stopped | | |
| b | padding 2 sites (global), 1 site (detailed) | 16 s, 14 s | 180 s (592), 230 s (29), 70 s (14), 11 s (0) | 707 s | 745.4 s | met |
| c | `CORE_UTILIZATION = 55` | 65 s, 73 s | 157 s (792), 245 s (55) | stopped | | |
| d | layer adjustment 0.5 instead of the platform's 0.25 | 58 s, 65 s | 159 s (671), 224 s (59), 71 s (14), 6 s (0) | 768 s | 805.1 s | met |
| e | b and via-in-pin on M1 | 9 s, 10 s | 194 s (592), 228 s (55), 81 s (19), 15 s (0) | 701 s | 734.0 s | met |
| f | b and `-no_pin_access` | 15 s, none | 200 s (592), 214 s (29), 64 s (14), 9 s (0) | 669 s | 702.5 s | met |
| g | padding 4 and 2 sites, `CORE_UTILIZATION = 35` | 13 s, 12 s | 207 s (613), 214 s (33), 67 s (14), 9 s (0) | 691 s | 724.2 s | met |
| h | padding 4 and 2 sites | | | stopped at global placement: padded cells fill 102 % of the core | | |
| j | none (21e478c, beside f's commit run) | 57 s, 48 s | 192 s (749), 186 s (62), 81 s (47), 20 s (0) | 766 s | 802.1 s | met |
| 4776f6b | b and `-no_pin_access`, as committed | 12 s, none | 191 s (592), 205 s (29), 57 s (14), 10 s (0) | 649 s | 683.5 s | met |
| 96fcbac | 4776f6b and `ABC_AREA = 1`, as committed | 18 s, none | 18 s, noneSSES | 579 s | 613.7 s | met |
| l | 4776f6b and `ABC_AREA = 1`, on a copy | 14 s, none | 148 s (501), 183 s (48), 64 s (18), 9 s (0) | 584 s | 618.7 s | met |
| i | b and `ABC_AREA = 1` | 19 s, 15 s | 141 s (501), 205 s (48), 66 s (18), 11 s (0) | 635 s | 670.8 s | met |

Runs a and c were stopped after their second pass, which had already told what their settings do to
the router. Every run that finished routed to 0 violations with a derate of 5.00 %, and its slack in ns
was:

| Run | Setup, slow | Hold, slow | Setup, fast | Hold, fast |
| --- | --- | --- | --- | --- |
| b, f, 4776f6b | 0.1880 | 0.0330 | 0.4737 | 0.0192 |
| j | 0.1931 | 0.0414 | 0.4766 | 0.0196 |
| d | 0.1929 | 0.0386 | 0.4764 | 0.0196 |
| e | 0.1885 | 0.0397 | 0.4733 | 0.0189 |
| g | 0.1895 | 0.0446 | 0.4745 | 0.0169 |
| i, l, 96fcbac | 0.2280 | 0.0375 | 0.4930 | 0.0184 |

Run f routes the same placement as run b and printed the same figures. Run i, with abc's area script,
has 2571 cells after synthesis instead of 2455 but 9236 cell pins instead of 9408, and its first pass
was the cheapest so far. Run a, with the same script and no padding, showed no such gain, so the
script was tried once more on top of 4776f6b (run l) before it was kept.

The planted derate fault (`tests/faults/flow_derate_typo.patch`) was run on a copy of 4776f6b and on
a copy of 4776f6b with `ABC_AREA` added. Both printed `derate_pct = 0.50` and so fail row `derate`,
and both routed to 0 violations. The first took 692.6 CPU s. In the second the router was left with 4
violations after its fourth iteration and needed two more (the last one 124 s), so it took
753.0 s, which shows that the number of passes, and with it the CPU, depends on the placement.

Earlier, on copies of a5f2ca4 without padding, `-no_pin_access` alone gave 748.8 s and
`MAX_ROUTING_LAYER = M5` gave 786.2 s, and placement at 35 % and 60 % utilization either slowed the
first pass or left the router stuck at 3 violations.

## What the settings do

Without padding the cells abut, and the pin-access step has to resolve every group of neighbours whose
access points interfere. Padding breaks the rows into single cells, so that step has almost nothing
left to do. With padding, global placement finds the 0.60 target density too low for the padded cells
and spreads them at a uniform 0.76, which is why `PLACE_DENSITY` no longer matters.

`-no_pin_access` is safe here because global routing ran the same analysis on this placement and
stored its access points in the database, and the flow still stops when detailed routing leaves a net
unrouted.

The router's passes follow the number of nets and pins far more than the die area (run c cut the die
by 16 % and its first pass by 4 %). In run f the router saw 3112 instances, 2874 nets and 9408 cell
pins. All 291 flops are `DFFASRHQNx1`, because the RTL's resets are asynchronous, and each has its
own tie cell on the unused set pin (292 `TIEHIx1`).
