* loopfilter: series R-C1 with shunt C2 on vctrl

.subckt loopfilter vctrl vc1 vss
* sized from the measured Kvco of 3.12 GHz/V at the tt 6.4 GHz landing, with Icp 24 uA (code 3)
R1 vctrl vc1 {8.9k*rscale}
C1 vc1 vss {26p*cscale}
C2 vctrl vss {0.65p*cscale}
.ends loopfilter
