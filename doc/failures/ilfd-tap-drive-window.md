# ILFD lock window at the bottom of the code range under the VCO tap drive

**Symptom.** With the ILFD testbench driving the injectors like the VCO tap, the cell of that time
locked at 6.4 GHz only from code 0 to code 5 at tt (4 at 5.6 GHz), so the low edge sat on the end of
the range and the window was not bracketed. The rail-to-rail drive had given codes 5 to 19. Its
free-running frequency ran from 2.26 GHz at code 0 to 10.8 GHz at code 63, against 0.82 to 4.66 GHz
in the earlier design notes.

**Cause.** The VCO tap swings from the ring's starved ground (0.23 to 0.27 V) to vdd, and its edges
take about a fifth of the VCO period. The testbench drive now copies that: opposite trapezoids from
the corner's tap low level to vdd, rising in 0.21 and falling in 0.175 of the VCO period, through
200 Ω into 5 fF. The lumped output load is now three buffer inputs instead of four, as in the loop
top. That cell ran much faster under that drive and load than its old figures say, and the
injection pulled it down to 3.2 GHz only while its tail current was small. The transistor VCO agreed
with the bench drive: at tt, band 6 and vctrl 0.400 V (6.39 GHz), code 5 locked and codes 8, 12 and
16 did not, and the output rates of the unlocked codes matched those under the bench drive to 1 %.

**Fix.** The bench drive stays, since it is what the loop gives the divider. The cell was redesigned
with a slower ring and a resistor-leg DAC (attempts 3 to 5 of ilfd-mismatch-budget.md), which moved
the window up the code range. The present windows are in ilfd-corner-spread. On the present cell
at tt the transistor VCO (band 6, vctrl 0.4003 V, 6.38 GHz) locked code 5 and not code 4, as the
testbench drive does at 6.4 GHz, but it did not lock code 19, the testbench's high edge. Part of that
code may come from the 0.3 % lower injection frequency, and the two drives are not yet compared at
one frequency.

**Runs.** For the cell of that time `python3 benches/ilfd/run.py --corner tt --seeds 12 --vco 6 0.4003`
and realvco.py in build/ilfd/explore (codes 5, 8, 12 and 16 with the transistor VCO, tt). For the
present cell `python3 benches/ilfd/run.py --corner tt --rates one --no-sensitivity --vco 6 0.4003`
(schematic).
