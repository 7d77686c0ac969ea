# VCO deck window too short for a band far from its target

**Symptom.** The first ss run of the rates bench stopped with "VCO deck, band 7: 3 edges b1.., 4
needed". Band 7 runs at about 3.75 GHz at ss and was timed as a 4.8 GHz band.

**Cause.** In the bench. The band search asked for the neighbour of the slowest counted band (band 8,
3.44 GHz at ss, where 4.8 to 6.4 GHz lie in bands 0 to 4), and each deck was timed from its rate's
target, so a band far below the target had too few periods in its windows.

**Fix.** Each deck is timed from the frequency that its nearest counted band predicts at 8.5 % a
code, with windows long enough for a band 25 % slower, and the pair of bands expected to bracket the
target is counted before the neighbour that the search asks for. At ss the bench then counted bands
0 to 4 and 8, six decks, as at tt and ff.

**Run.** `python3 benches/rates/run.py --corner ss` before and after the change (outside CI).
