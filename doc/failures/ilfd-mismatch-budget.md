# ILFD quadrature under mismatch out of reach of its budget

**Symptom.** The quadrature error with buffers must stay within 4° on the worst of 12 mismatch
samples at every corner. The buffers add about 0.7° σ, so the ILFD alone needs a σ of about 1.5°
on one I/Q spacing. Every ring we built moved one spacing by 1° to 3° for 15 mV on a single ring
device, and the root sum over the cell stayed between 2.9° and 5.6° at tt. With the second round's
cell the divider-and-buffer bench gave 12.19° on the worst of its 12 samples at tt.

**Cause.** We worked the budget by hand first. A spacing moves by about the equivalent offset of a
device over the differential slew of the stage output at its crossing. A latch refers an offset on
any of its four devices to its input about one to one, so the equivalent offset is close to the 15 mV
itself. The crossing sits at half the ring supply (0.2 to 0.3 V), where every ring device is at or
below its threshold. A sine of 0.7 to 1 V differential swing at 3.2 GHz crosses at
π·f·V = 7 to 10 mV/ps, which gives about 1.5 to 2 ps (1.7° to 2.3°) a device. Sixteen ring devices
then add to 4° to 6° on one spacing. DAC legs, the reference diode and the gate switches only move the
free-running frequency, which both stages share, so they add nothing at the centre code.

Injection only helps when it sets the crossings. If it does, a spacing error is roughly
x = (x_ring + r·x_inj)/(1 + r), with r the injection strength against the ring's own coupling, so
σ² = (σ_ring² + r²·σ_inj²)/(1 + r)², lowest near r = σ_ring²/σ_inj². The injector sweep below shows
how far that holds. Going from 2 to 8 fins took the ring's share from 4.8° to 3.8° while the
injectors' own share rose from 0.7° to 1.7°, so the root sum moved only from 4.87° to 4.20°. Most of
the ring's gain came with the higher swing of the higher centre code. The ring's share times the
swing fell only from 1.97 to 1.77 °·V, so the injection itself took about a tenth off the ring's
offsets at 8 fins, while each injector already moved its spacing by 1.2°.

**Attempts.** The first three were run on copies under build/ilfd/explore with the VCO tap drive of
the ILFD testbench, 15 mV on each ring and injector device in turn, at tt and 6.4 GHz injection.

1. Raised ring supply. An ideal supply of 0.42 to 0.65 V replaced the DAC, with lvt or slvt devices
   of 8 to 16 fins, latches from half to equal strength and injectors of 4 to 12 fins. The best root
   sum was 4.3° (lvt, 16 fins each, 4-fin injector, 0.52 V). The free-running ring moved its spacings
   by the same amounts as the locked one, so these injectors did not correct the ring at all. At a
   fixed supply the ring ran 2.5 times faster at ff than at ss (2.29 against 5.79 GHz at 0.55 V), so
   no supply level gives a swing of 0.55 V at 3.2 GHz at every corner.
2. Strong injection. A 24-fin slvt injector with slvt latches brought the root sum to 2.9° (0.6 V
   supply), but each injector then moved its spacing by 1.4° to 2.2°, as the turn-on argument above
   predicts, and without injection the ring stalled, so it had no low lock edge. A 40-fin injector
   gave 2.9° as well.
3. Resistor-leg DAC and a raised ring. Binary resistor legs of 16 kΩ per unit behind full-gate PMOS
   switches took the DAC's own offsets out, and the ring ran with a swing of 0.42 to 0.5 V. The root
   sum rose to 5.6° at the centre code 16, and at ss the 6.4 GHz window ran past code 63, because the
   free-running frequency flattens as the ring supply nears vdd.
4. Gate-capacitance load (second round). slvt ring devices of 12 fins, 360-fin NMOS and PMOS gate
   capacitors on each output, 2-fin lvt injectors, a 4.8 kΩ unit leg and a 2.9 kΩ bleeder
   (ilfd-corner-spread). Root sum 4.87° at the centre code 11 (ring 4.81°, injectors 0.73°). The
   divider-and-buffer bench gave 12.19° on the worst of 12 samples at tt, with the worst samples on
   lock windows of only 3 to 5 codes, and 12.99° at ff on 7 samples.
5. Injector sweep and a stiffer DAC (third round). On copies of attempt 4 we swept the injector, then
   moved the load and the DAC so the wider window still fits the code range at ss. The table gives
   15 mV on one device of each symmetric orbit at the centre code (ring and injectors summed
   separately) and the worst and median quadrature error of 12 seeded samples with 15 mV σ on every
   transistor, all at tt, 6.4 GHz, under the testbench drive. Every cell free-ran at codes 4 to 32.

   | Injector | Load, unit leg, bleeder | Window | Centre | Swing | σ ring | σ inj | Root sum | Worst | Median |
   |---|---|---|---|---|---|---|---|---|---|
   | 2 fins (attempt 4) | 360 fins, 4.8 kΩ, 2.9 kΩ | 6–17 | 11 | 0.409 V | 4.81° | 0.73° | 4.87° | 11.71° | 5.88° |
   | 4 fins | 360 fins, 4.8 kΩ, 2.9 kΩ | 4–24 | 14 | 0.419 V | 4.44° | 1.23° | 4.61° | 11.31° | 4.56° |
   | 6 fins | 360 fins, 4.8 kΩ, 2.9 kΩ | 5–35 | 20 | 0.442 V | 4.07° | 1.52° | 4.34° | 10.49° | 4.51° |
   | 8 fins | 360 fins, 4.8 kΩ, 2.9 kΩ | 5–51 | 28 | 0.462 V | 3.83° | 1.73° | 4.20° | 10.57° | 4.56° |
   | 6 fins | 320 fins, 2.8 kΩ, 1.3 kΩ | 5–23 | 14 | 0.415 V | 4.39° | 1.64° | 4.69° | 11.65° | 4.83° |
   | 5 fins (landed) | 350 fins, 2 kΩ, 700 Ω | 5–19 | 12 | 0.427 V | 4.31° | 1.38° | 4.53° | 11.08° | 4.71° |

   Every injector is nmos_lvt. An slvt injector was started but stopped before its first figure, so
   lvt against slvt was not compared. The swing is half the differential peak to peak.

   With 4 fins on the attempt-4 DAC the 6.4 GHz high edge at ss moved to code 62, inside the code
   range but not three codes from its end, so a wider injector needs more speed at the top codes. The
   ring at ss reaches only about 4 GHz on the full supply, so the DAC was made stiffer instead: a 2 kΩ unit leg behind 32 fins
   of switch a unit, a 700 Ω bleeder to hold the low codes down at ff, and a 350-fin load. The landed
   cell combines that DAC with a 5-fin injector. Its windows are in ilfd-corner-spread.

**Best figure.** 11.08° on the worst of 12 samples at tt for the ILFD alone (median 4.71°, root sum
4.53°, of which the ring gives 4.31° and the injectors 1.38°), from the cell now in circuits/ilfd.sp
(attempt 5). That is below attempt 4's 11.71° on the same seeds and code rule, but still nearly three
times the 4° limit. Seen as the buffers take the edges (each output at its own mean), the same
samples give 8.57° worst and 2.84° median. On this cell the divider-and-buffer bench gave 12.48° (tt), 9.71° (ss)
and 13.61° (ff) on the worst of its 12 samples. The injector cannot close the gap, because it stays a weak correction on this ring and adds an
offset of its own. The row stays open.

**Runs.** Attempts 1 to 3: harness.py, sens.py, fullsens.py, sens2.py, scan.py and freecurve.py in
build/ilfd/explore (tt, ss, ff). Attempt 4: `python3 benches/divbuf/run.py --corner tt` and
`--corner ff`. Attempt 5: sweep.py and sweepf.py with the harness h3.py in build/ilfd3/explore (tt,
6.4 GHz, centre code as the ILFD testbench picks it, seeds 1 to 12 drawn as there), and for the
landed cell `python3 benches/ilfd/run.py --corner tt --seeds 12`, which gave the same figures
(schematic). The scratch scripts are not committed.
