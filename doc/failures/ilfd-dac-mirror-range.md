# ILFD tail DAC compressed by its PMOS mirror

**Symptom.** At ss the divider did not lock at any code for 6.4 GHz injection. Code 63 free-ran at 2.78 GHz against the 3.2 GHz needed, while at ff the lock edges sat at codes 5 and 19. The 6-bit code mapped to only 5.3:1 in frequency at ss.

**Cause.** The NMOS DAC fed a PMOS diode that mirrored into a header 8 times its size. At low codes the diode ran in weak inversion with about 0.17 V across it while the header saw 0.4 V, so drain-induced barrier lowering raised the code 0 current at ss to 1.4 times its share. At code 63 the header had only 0.17 V left and gave two thirds of its share. On top of the vdd/R reference (x0.79 at ss, x1.31 at ff) this spread the codes of one frequency across the corners further than 64 codes could hold.

**Fix.** The DAC legs became PMOS devices mirrored straight from the ib diode into the ring supply, each at the diode's density, with each leg gate switched between ib and vdd. The offset was 3 units and the output node caps went from 32 fF to 12 fF. At ss the edges for 6.4 GHz moved to codes 16 and 25. The mirror legs were later replaced by resistor legs (ilfd-swing-headroom, ilfd-mismatch-budget).

**Run.** Free-running sweeps at codes 0 to 63 at every corner in build/ilfd/x, then `python3 benches/ilfd/run.py --corner ss --all-rates`.
