# ILFD ring quenched by its injectors

**Symptom.** With the lvt ring of the first round (12 fins, 20 fF on each output, supply about 0.44 V)
and injectors of 4 fins or more, the injected runs showed no swing at all: the four outputs sat at
0.217 V within a few millivolts for the whole run, while the same cells ran free at 2.7 to 2.8 GHz
without injection. A 2-fin injector locked.

**Cause.** Two things. The testbench kicked ip at 20 ps, during the first tap pulse, so a strong
injector shorted the kick away and the noiseless ring stayed on its balanced point. Once that was moved,
the 8-fin case still died after a free-running start. At a 0.44 V supply the ring devices sit below
threshold at the balanced point, so the latch regenerates slowly in the half period the injector is
off, and the injector collapses the differential faster in the half period it is on.

**Fix.** The testbench holds the tap at its low level for the first whole tap periods after 0.3 ns,
so the ring starts free-running from the kick before any injection (`START_S` in the divider module).
The cell now uses slvt ring devices, which locked under injection from 2 to 16 fins in the second
round's exploration runs. The third round's sweep of 2 to 8 fins on the present ring free-ran and
locked at every width, and the present cell has 5 fins.

**Run.** exp.py in build/ilfd2/explore (tt, ideal ring supply at 3.05 GHz free-running, injectors 4
to 32 fins lvt and 8 fins slvt), with the waveforms of the 8-fin case read period by period.
