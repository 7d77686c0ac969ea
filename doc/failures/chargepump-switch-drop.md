# Pump current collapses at code 15

**Symptom.** The first DC sweep at tt gave 51.7 µA of up current at code 15 and vctrl = 0.35 V against 60 µA, falling to 35 µA at 0.55 V.

**Cause.** The lvt steering switches (4 and 3 fins) dropped up to 0.18 V at 50 µA, which left the up source out of saturation. The 16-fin and 12-fin sources also ran at too high a density.

**Fix.** slvt switches of 6 and 4 fins, and sources of 24 and 16 fins at half the density. Code 15 then gave 58 µA at 0.35 V. The remaining droop near the rails is the source's own Vds.
