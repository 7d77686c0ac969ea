* PFD reset overlap and slip threshold: fb lags ref by a growing error, one error a reference cycle

Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}

* ref and fb through kit-size inverters, 30 ps edges, 1 ns period; fb lags by 0, 0, 50, 70, 80,
* 90, 100, 110, 120 and 140 ps in cycles 1 to 10
Vref refs 0 pulse({vdd} 0 0.5n 30p 30p 0.47n 1n)
Vfb fbs 0 pwl(0 {vdd}
+ 0.500n {vdd} 0.530n 0 1.000n 0 1.030n {vdd}
+ 1.500n {vdd} 1.530n 0 2.000n 0 2.030n {vdd}
+ 2.550n {vdd} 2.580n 0 3.050n 0 3.080n {vdd}
+ 3.570n {vdd} 3.600n 0 4.070n 0 4.100n {vdd}
+ 4.580n {vdd} 4.610n 0 5.080n 0 5.110n {vdd}
+ 5.590n {vdd} 5.620n 0 6.090n 0 6.120n {vdd}
+ 6.600n {vdd} 6.630n 0 7.100n 0 7.130n {vdd}
+ 7.610n {vdd} 7.640n 0 8.110n 0 8.140n {vdd}
+ 8.620n {vdd} 8.650n 0 9.120n 0 9.150n {vdd}
+ 9.640n {vdd} 9.670n 0 10.140n 0 10.170n {vdd})
Nrefp ref refs vdd vdd pmos_rvt l=20n nfin=3
Nrefn ref refs 0 0 nmos_rvt l=20n nfin=3
Nfbp fb fbs vdd vdd pmos_rvt l=20n nfin=3
Nfbn fb fbs 0 0 nmos_rvt l=20n nfin=3

* pump steering switches as the load
Vsu su 0 0.5
Vsd sd 0 0.2
Vmid mid 0 0.35
Nswup mid upb su vdd pmos_slvt l=20n nfin=6
Nswupi mid up su vdd pmos_slvt l=20n nfin=6
Nswdn mid dn sd 0 nmos_slvt l=20n nfin=4
Nswdni mid dnb sd 0 nmos_slvt l=20n nfin=4
Nslp slipload slip vdd vdd pmos_lvt l=20n nfin=1
Nsln slipload slip 0 0 nmos_lvt l=20n nfin=1
Cup up 0 {cwire}
Cdn dn 0 {cwire}
Cupb upb 0 {cwire}
Cdnb dnb 0 {cwire}
Cslip slip 0 {cwire}

* The dynamic nodes have no DC value of their own, so the run starts idle from initial conditions.
.ic v(xpfd.bu)={vdd} v(xpfd.bd)={vdd} v(ref)=0 v(fb)=0
.options method=trap rshunt=1e12
.tran 2.5p 10.2n 0 2.5p uic

* reset overlap: dn width in cycle 2, where fb meets ref
.meas tran overlap trig v(dn) val={vdd/2} rise=2 targ v(dn) val={vdd/2} fall=2

* up width and slip after each pulse, cycles 3 to 10
.meas tran up3 trig v(up) val={vdd/2} rise=3 targ v(up) val={vdd/2} fall=3
.meas tran up4 trig v(up) val={vdd/2} rise=4 targ v(up) val={vdd/2} fall=4
.meas tran up5 trig v(up) val={vdd/2} rise=5 targ v(up) val={vdd/2} fall=5
.meas tran up6 trig v(up) val={vdd/2} rise=6 targ v(up) val={vdd/2} fall=6
.meas tran up7 trig v(up) val={vdd/2} rise=7 targ v(up) val={vdd/2} fall=7
.meas tran up8 trig v(up) val={vdd/2} rise=8 targ v(up) val={vdd/2} fall=8
.meas tran up9 trig v(up) val={vdd/2} rise=9 targ v(up) val={vdd/2} fall=9
.meas tran up10 trig v(up) val={vdd/2} rise=10 targ v(up) val={vdd/2} fall=10
.meas tran slip2 find v(slip) at=1.95n
.meas tran slip3 find v(slip) at=2.95n
.meas tran slip4 find v(slip) at=3.95n
.meas tran slip5 find v(slip) at=4.95n
.meas tran slip6 find v(slip) at=5.95n
.meas tran slip7 find v(slip) at=6.95n
.meas tran slip8 find v(slip) at=7.95n
.meas tran slip9 find v(slip) at=8.95n
.meas tran slip10 find v(slip) at=9.95n
