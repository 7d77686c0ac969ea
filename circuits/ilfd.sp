* Rouqa injection-locked divide-by-2, two-stage pseudo-differential ring
.subckt ilfd vp vn dac5 dac4 dac3 dac2 dac1 dac0 en ib ip in qp qn vdd vss

* reference from the bias block
Nref ib ib vdd vdd pmos_lvt l=40n nfin=4 $ 5 uA a fin, the density of every DAC leg
Npullup ib en vdd vdd pmos_lvt l=20n nfin=2 $ pulls every leg gate up while en is low
Cib ib vdd {20f*cscale}

* tail DAC, PMOS legs mirrored straight from ib into the ring supply
* Each leg gate is switched between ib and vdd, so no switch sits in series with the ring current and
* every leg runs at the density of the diode at any code. A cascaded NMOS DAC and PMOS mirror lost
* half the code range to the mirror's Vds mismatch.
Nlego vtop ib vdd vdd pmos_lvt l=40n nfin=6 $ offset of 3 units, keeps the ring running at code 0
Nleg5 vtop g5 vdd vdd pmos_lvt l=40n nfin=64 $ weight 32, 2 fins a unit
Nleg4 vtop g4 vdd vdd pmos_lvt l=40n nfin=32 $ weight 16
Nleg3 vtop g3 vdd vdd pmos_lvt l=40n nfin=16 $ weight 8
Nleg2 vtop g2 vdd vdd pmos_lvt l=40n nfin=8 $ weight 4
Nleg1 vtop g1 vdd vdd pmos_lvt l=40n nfin=4 $ weight 2
Nleg0 vtop g0 vdd vdd pmos_lvt l=40n nfin=2 $ weight 1
Npass5 g5 dac5 ib vss nmos_lvt l=20n nfin=1 $ carries only gate charge
Npass4 g4 dac4 ib vss nmos_lvt l=20n nfin=1 $ as above
Npass3 g3 dac3 ib vss nmos_lvt l=20n nfin=1 $ as above
Npass2 g2 dac2 ib vss nmos_lvt l=20n nfin=1 $ as above
Npass1 g1 dac1 ib vss nmos_lvt l=20n nfin=1 $ as above
Npass0 g0 dac0 ib vss nmos_lvt l=20n nfin=1 $ as above
Noff5 g5 dac5 vdd vdd pmos_lvt l=20n nfin=1 $ minimum, static
Noff4 g4 dac4 vdd vdd pmos_lvt l=20n nfin=1 $ as above
Noff3 g3 dac3 vdd vdd pmos_lvt l=20n nfin=1 $ as above
Noff2 g2 dac2 vdd vdd pmos_lvt l=20n nfin=1 $ as above
Noff1 g1 dac1 vdd vdd pmos_lvt l=20n nfin=1 $ as above
Noff0 g0 dac0 vdd vdd pmos_lvt l=20n nfin=1 $ as above
Nen5 g5 en vdd vdd pmos_lvt l=20n nfin=1 $ the pass device alone would leave the gate a Vt below vdd
Nen4 g4 en vdd vdd pmos_lvt l=20n nfin=1 $ as above
Nen3 g3 en vdd vdd pmos_lvt l=20n nfin=1 $ as above
Nen2 g2 en vdd vdd pmos_lvt l=20n nfin=1 $ as above
Nen1 g1 en vdd vdd pmos_lvt l=20n nfin=1 $ as above
Nen0 g0 en vdd vdd pmos_lvt l=20n nfin=1 $ as above
Ctop vtop vss {20f*cscale}

* stage I, driven by Q
Nip_p ip qp vtop vdd pmos_lvt l=40n nfin=32 $ ring devices are wide against load and injector
Nip_n ip qp vss vss nmos_lvt l=40n nfin=32 $ as above
Nin_p in qn vtop vdd pmos_lvt l=40n nfin=32 $ as above
Nin_n in qn vss vss nmos_lvt l=40n nfin=32 $ as above
Nli_p1 ip in vtop vdd pmos_lvt l=40n nfin=32 $ latch as strong as the forward path
Nli_n1 ip in vss vss nmos_lvt l=40n nfin=32 $ as above
Nli_p2 in ip vtop vdd pmos_lvt l=40n nfin=32 $ as above
Nli_n2 in ip vss vss nmos_lvt l=40n nfin=32 $ as above

* stage Q, driven by I
Nqn_p qn ip vtop vdd pmos_lvt l=40n nfin=32 $ as stage I
Nqn_n qn ip vss vss nmos_lvt l=40n nfin=32 $ as stage I
Nqp_p qp in vtop vdd pmos_lvt l=40n nfin=32 $ as stage I
Nqp_n qp in vss vss nmos_lvt l=40n nfin=32 $ as stage I
Nlq_p1 qp qn vtop vdd pmos_lvt l=40n nfin=32 $ as stage I
Nlq_n1 qp qn vss vss nmos_lvt l=40n nfin=32 $ as stage I
Nlq_p2 qn qp vtop vdd pmos_lvt l=40n nfin=32 $ as stage I
Nlq_n2 qn qp vss vss nmos_lvt l=40n nfin=32 $ as stage I

* injection across each stage, opposite VCO phases
Ninj_i ip vp in vss nmos_lvt l=20n nfin=2 $ sets the lock range, narrowest at ss
Ninj_q qp vn qn vss nmos_lvt l=20n nfin=2 $ as above

* output node load
Cip ip vss {12f*cscale}
Cin in vss {12f*cscale}
Cqp qp vss {12f*cscale}
Cqn qn vss {12f*cscale}

* wire
Cw_vp vp vss {cwire*wire_div}
Cw_vn vn vss {cwire*wire_div}
Cw_en en vss {cwire*wire_div}
Cw_dac5 dac5 vss {cwire*wire_div}
Cw_dac4 dac4 vss {cwire*wire_div}
Cw_dac3 dac3 vss {cwire*wire_div}
Cw_dac2 dac2 vss {cwire*wire_div}
Cw_dac1 dac1 vss {cwire*wire_div}
Cw_dac0 dac0 vss {cwire*wire_div}
Cw_ib ib vss {cwire*wire_div}
Cw_g5 g5 vss {cwire*wire_div}
Cw_g4 g4 vss {cwire*wire_div}
Cw_g3 g3 vss {cwire*wire_div}
Cw_g2 g2 vss {cwire*wire_div}
Cw_g1 g1 vss {cwire*wire_div}
Cw_g0 g0 vss {cwire*wire_div}
Cw_vtop vtop vss {cwire*wire_div}
Cw_ip ip vss {cwire*wire_div}
Cw_in in vss {cwire*wire_div}
Cw_qp qp vss {cwire*wire_div}
Cw_qn qn vss {cwire*wire_div}
.ends ilfd
