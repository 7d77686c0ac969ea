* Rouqa injection-locked divide-by-2, two-stage pseudo-differential ring
.subckt ilfd vp vn dac5 dac4 dac3 dac2 dac1 dac0 en ib ip in qp qn vdd vss

* reference from the bias block
Nref ib ib vdd vdd pmos_lvt l=40n nfin=2 $ diode for the 20 uA sink, long for matching
Ncopy ncopy ib vdd vdd pmos_lvt l=40n nfin=2 $ 1:1 copy of the reference
Nenable ncopy en nbias vss nmos_lvt l=20n nfin=2 $ cuts the DAC reference when en is low
Nndiode nbias nbias vss vss nmos_lvt l=40n nfin=12 $ 12 fins so one DAC fin carries 1/12 of the reference
* Bypass both mirror gates: without them ring ripple reaches the tail through the header and the
* mirror gates, and the bare gate nodes are stiff enough to stall the transient.
Cib ib vdd {20f*cscale}
Cnbias nbias vss {20f*cscale}

* tail DAC, binary legs plus an offset leg
Nleg5 x5 nbias vss vss nmos_lvt l=40n nfin=32 $ weight 32
Nleg4 x4 nbias vss vss nmos_lvt l=40n nfin=16 $ weight 16
Nleg3 x3 nbias vss vss nmos_lvt l=40n nfin=8 $ weight 8
Nleg2 x2 nbias vss vss nmos_lvt l=40n nfin=4 $ weight 4
Nleg1 x1 nbias vss vss nmos_lvt l=40n nfin=2 $ weight 2
Nleg0 x0 nbias vss vss nmos_lvt l=40n nfin=1 $ weight 1
Nlego pbias nbias vss vss nmos_lvt l=40n nfin=5 $ offset, keeps code 0 below the fastest lower lock edge
Nsw5 pbias dac5 x5 vss nmos_lvt l=20n nfin=16 $ switches sized for a small drop at full leg current
Nsw4 pbias dac4 x4 vss nmos_lvt l=20n nfin=8 $ as above
Nsw3 pbias dac3 x3 vss nmos_lvt l=20n nfin=4 $ as above
Nsw2 pbias dac2 x2 vss nmos_lvt l=20n nfin=2 $ as above
Nsw1 pbias dac1 x1 vss nmos_lvt l=20n nfin=1 $ as above
Nsw0 pbias dac0 x0 vss nmos_lvt l=20n nfin=1 $ as above

* ring supply, DAC current times 8
Npdiode pbias pbias vdd vdd pmos_lvt l=40n nfin=12 $ wide so the legs keep headroom at code 63
Nheader vtop pbias vdd vdd pmos_lvt l=40n nfin=96 $ ratio 8 to the diode
Npullup pbias en vdd vdd pmos_lvt l=20n nfin=2 $ holds the header off while en is low
Cpbias pbias vdd {50f*cscale}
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
Ninj_i ip vp in vss nmos_lvt l=20n nfin=2 $ sets the lock range, about -20% to +15% at tt
Ninj_q qp vn qn vss nmos_lvt l=20n nfin=2 $ as above

* output node load
Cip ip vss {32f*cscale}
Cin in vss {32f*cscale}
Cqp qp vss {32f*cscale}
Cqn qn vss {32f*cscale}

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
Cw_ncopy ncopy vss {cwire*wire_div}
Cw_nbias nbias vss {cwire*wire_div}
Cw_pbias pbias vss {cwire*wire_div}
Cw_x5 x5 vss {cwire*wire_div}
Cw_x4 x4 vss {cwire*wire_div}
Cw_x3 x3 vss {cwire*wire_div}
Cw_x2 x2 vss {cwire*wire_div}
Cw_x1 x1 vss {cwire*wire_div}
Cw_x0 x0 vss {cwire*wire_div}
Cw_vtop vtop vss {cwire*wire_div}
Cw_ip ip vss {cwire*wire_div}
Cw_in in vss {cwire*wire_div}
Cw_qp qp vss {cwire*wire_div}
Cw_qn qn vss {cwire*wire_div}
.ends ilfd
