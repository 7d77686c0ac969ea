* Rouqa injection-locked divide-by-2, two-stage pseudo-differential ring
.subckt ilfd vp vn dac5 dac4 dac3 dac2 dac1 dac0 en ib ip in qp qn vdd vss

* bias cell load
* The tail DAC is made of resistor legs, so the reference current only needs a diode to land in.
Nref ib ib vdd vdd pmos_lvt l=40n nfin=4 $ keeps the bias cell's mirror in saturation
Cib ib vdd {20f*cscale}

* leg gates, NAND of each bit with en
Ng5_pd g5 dac5 vdd vdd pmos_lvt l=20n nfin=1 $ static logic, minimum
Ng5_pe g5 en vdd vdd pmos_lvt l=20n nfin=1
Ng5_nd g5 dac5 x5 vss nmos_lvt l=20n nfin=1
Ng5_ne x5 en vss vss nmos_lvt l=20n nfin=1
Ng4_pd g4 dac4 vdd vdd pmos_lvt l=20n nfin=1
Ng4_pe g4 en vdd vdd pmos_lvt l=20n nfin=1
Ng4_nd g4 dac4 x4 vss nmos_lvt l=20n nfin=1
Ng4_ne x4 en vss vss nmos_lvt l=20n nfin=1
Ng3_pd g3 dac3 vdd vdd pmos_lvt l=20n nfin=1
Ng3_pe g3 en vdd vdd pmos_lvt l=20n nfin=1
Ng3_nd g3 dac3 x3 vss nmos_lvt l=20n nfin=1
Ng3_ne x3 en vss vss nmos_lvt l=20n nfin=1
Ng2_pd g2 dac2 vdd vdd pmos_lvt l=20n nfin=1
Ng2_pe g2 en vdd vdd pmos_lvt l=20n nfin=1
Ng2_nd g2 dac2 x2 vss nmos_lvt l=20n nfin=1
Ng2_ne x2 en vss vss nmos_lvt l=20n nfin=1
Ng1_pd g1 dac1 vdd vdd pmos_lvt l=20n nfin=1
Ng1_pe g1 en vdd vdd pmos_lvt l=20n nfin=1
Ng1_nd g1 dac1 x1 vss nmos_lvt l=20n nfin=1
Ng1_ne x1 en vss vss nmos_lvt l=20n nfin=1
Ng0_pd g0 dac0 vdd vdd pmos_lvt l=20n nfin=1
Ng0_pe g0 en vdd vdd pmos_lvt l=20n nfin=1
Ng0_nd g0 dac0 x0 vss nmos_lvt l=20n nfin=1
Ng0_ne x0 en vss vss nmos_lvt l=20n nfin=1

* tail DAC, binary resistor legs into the ring supply
* Each switch has the full supply on its gate, so a 15 mV offset changes only its on-resistance,
* a sixth of its leg. The legs follow vdd/R like the bias reference. The 2 kOhm unit and wide
* switches let code 63 bring the ring supply near vdd, which the 6.4 GHz high edge at ss needs.
Nsw5 s5 g5 vdd vdd pmos_lvt l=20n nfin=1024 $ 32 fins a unit
Rleg5 s5 vtop {62.5*rscale}
Nsw4 s4 g4 vdd vdd pmos_lvt l=20n nfin=512
Rleg4 s4 vtop {125*rscale}
Nsw3 s3 g3 vdd vdd pmos_lvt l=20n nfin=256
Rleg3 s3 vtop {250*rscale}
Nsw2 s2 g2 vdd vdd pmos_lvt l=20n nfin=128
Rleg2 s2 vtop {500*rscale}
Nsw1 s1 g1 vdd vdd pmos_lvt l=20n nfin=64
Rleg1 s1 vtop {1k*rscale}
Nsw0 s0 g0 vdd vdd pmos_lvt l=20n nfin=32
Rleg0 s0 vtop {2k*rscale}
* The bleeder takes most of the DAC current at the low codes, which pulls them down toward the
* ring's threshold and keeps the 4.8 GHz window off the bottom codes at ff. It also stops the ring
* when en is low.
Rbleed vtop vss {700*rscale}
Ctop vtop vss {20f*cscale}

* stage I, driven by Q
Nfi1p ip qp vtop vdd pmos_slvt l=20n nfin=12 $ slvt, so the crossing sits above threshold
Nfi1n ip qp vss vss nmos_slvt l=20n nfin=12
Nfi2p in qn vtop vdd pmos_slvt l=20n nfin=12
Nfi2n in qn vss vss nmos_slvt l=20n nfin=12
Nli1p ip in vtop vdd pmos_slvt l=20n nfin=12 $ latch as strong as the forward path, or the ring stalls
Nli1n ip in vss vss nmos_slvt l=20n nfin=12
Nli2p in ip vtop vdd pmos_slvt l=20n nfin=12
Nli2n in ip vss vss nmos_slvt l=20n nfin=12

* stage Q, driven by I
Nfq1p qn ip vtop vdd pmos_slvt l=20n nfin=12
Nfq1n qn ip vss vss nmos_slvt l=20n nfin=12
Nfq2p qp in vtop vdd pmos_slvt l=20n nfin=12
Nfq2n qp in vss vss nmos_slvt l=20n nfin=12
Nlq1p qn qp vtop vdd pmos_slvt l=20n nfin=12
Nlq1n qn qp vss vss nmos_slvt l=20n nfin=12
Nlq2p qp qn vtop vdd pmos_slvt l=20n nfin=12
Nlq2n qp qn vss vss nmos_slvt l=20n nfin=12

* injection across each stage, opposite VCO phases
* A stronger injector widens the window in code and adds its own offset, while it corrects the
* ring's offsets very little. It also pushes the 6.4 GHz high edge at ss toward code 63.
Nji ip vp in vss nmos_lvt l=20n nfin=5 $ lock range against window width
Njq qp vn qn vss nmos_lvt l=20n nfin=5 $ same as Nji

* output load, gate capacitance
* A passive cap slows the ring at ss and speeds it at ff on top of the devices, while gate
* capacitance moves the other way, so the ring keeps nearly one frequency a supply across corners.
Ncn_ip vss ip vss vss nmos_lvt l=20n nfin=350 $ sets the ring speed
Ncp_ip vdd ip vdd vdd pmos_lvt l=20n nfin=350 $ covers the low half of the swing
Ncn_in vss in vss vss nmos_lvt l=20n nfin=350
Ncp_in vdd in vdd vdd pmos_lvt l=20n nfin=350
Ncn_qp vss qp vss vss nmos_lvt l=20n nfin=350
Ncp_qp vdd qp vdd vdd pmos_lvt l=20n nfin=350
Ncn_qn vss qn vss vss nmos_lvt l=20n nfin=350
Ncp_qn vdd qn vdd vdd pmos_lvt l=20n nfin=350

* wire
Cw_vp vp vss {cwire*wire_div}
Cw_vn vn vss {cwire*wire_div}
Cw_en en vss {cwire*wire_div}
Cw_ib ib vss {cwire*wire_div}
Cw_vtop vtop vss {cwire*wire_div}
Cw_ip ip vss {cwire*wire_div}
Cw_in in vss {cwire*wire_div}
Cw_qp qp vss {cwire*wire_div}
Cw_qn qn vss {cwire*wire_div}
Cw_dac5 dac5 vss {cwire*wire_div}
Cw_dac4 dac4 vss {cwire*wire_div}
Cw_dac3 dac3 vss {cwire*wire_div}
Cw_dac2 dac2 vss {cwire*wire_div}
Cw_dac1 dac1 vss {cwire*wire_div}
Cw_dac0 dac0 vss {cwire*wire_div}
Cw_g5 g5 vss {cwire*wire_div}
Cw_g4 g4 vss {cwire*wire_div}
Cw_g3 g3 vss {cwire*wire_div}
Cw_g2 g2 vss {cwire*wire_div}
Cw_g1 g1 vss {cwire*wire_div}
Cw_g0 g0 vss {cwire*wire_div}
Cw_x5 x5 vss {cwire*wire_div}
Cw_x4 x4 vss {cwire*wire_div}
Cw_x3 x3 vss {cwire*wire_div}
Cw_x2 x2 vss {cwire*wire_div}
Cw_x1 x1 vss {cwire*wire_div}
Cw_x0 x0 vss {cwire*wire_div}
Cw_s5 s5 vss {cwire*wire_div}
Cw_s4 s4 vss {cwire*wire_div}
Cw_s3 s3 vss {cwire*wire_div}
Cw_s2 s2 vss {cwire*wire_div}
Cw_s1 s1 vss {cwire*wire_div}
Cw_s0 s0 vss {cwire*wire_div}
.ends ilfd
