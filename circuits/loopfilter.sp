* loopfilter: series R-C1 with shunt C2 on vctrl

.subckt loopfilter vctrl vc1 vss
* sized from the measured Kvco of 2.59 GHz/V at the tt 6.4 GHz landing, Icp 30 uA
R1 vctrl vc1 {8.5k*rscale}
C1 vc1 vss {28p*cscale}
C2 vctrl vss {0.7p*cscale}
.ends loopfilter
