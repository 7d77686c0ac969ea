# VCO gain fading at the top of the control range

Symptom: local Kvco at vctrl = vdd − 0.15 V was 0.72 of its mid value at tt and 0.60 at ff in every
band, and making the lvt control device 70 fins wide only moved ff to 0.67.

Cause: near the top the lvt control device Nctl is in triode, because its drain (the ring's virtual
ground vs) sits near 0.25 V while its gate is at 0.55 to 0.585 V. Its slope falls while the pmos
path has already turned off.

Fix: a second nmos control device of rvt flavour (Nctr, 30 fins) was added beside Nctl. Its higher
threshold puts its steepest slope at the top of the range. The pmos path was widened from 50 to 60
fins so that the low end keeps up at ss. Band 8 then stayed within 0.91 to 1.06 at tt, 0.89 to 1.09 at
ss and 0.81 to 1.16 at ff of its mid value.

Run: build/vco/p2/proto.py, band 8 at tt, ss and ff, variants A to G.
