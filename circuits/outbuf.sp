* Rouqa output buffer, differential to single-ended
.subckt outbuf inp inn out vdd vss

* first stage, AC-coupled and self-biased on each input
Ccp inp ap {20f*cscale} $ large against the gate, which sees 97 % of the divider swing
Ccn inn an {20f*cscale}
Rbp ap bp {50k*rscale} $ 1 ns bias time constant, settled a few ns after start-up
Rbn an bn {50k*rscale}
Nap_p bp ap vdd vdd pmos_slvt l=20n nfin=8 $ fast against its load, so its threshold alone sets the edge
Nap_n bp ap vss vss nmos_slvt l=20n nfin=8
Nan_p bn an vdd vdd pmos_slvt l=20n nfin=8
Nan_n bn an vss vss nmos_slvt l=20n nfin=8

* second stage with a weak latch, which starts averaging the edges of the two inputs
Ncp_p cp bp vdd vdd pmos_slvt l=20n nfin=9 $ P to N 1.17 for equal rise and fall
Ncp_n cp bp vss vss nmos_slvt l=20n nfin=8 $ fanout about 2 from the first stage
Ncn_p cn bn vdd vdd pmos_slvt l=20n nfin=9
Ncn_n cn bn vss vss nmos_slvt l=20n nfin=8
Nlc_pp cp cn vdd vdd pmos_slvt l=20n nfin=6 $ 60 % of the stage; a stronger latch adds more offset than it averages
Nlc_pn cp cn vss vss nmos_slvt l=20n nfin=5
Nlc_np cn cp vdd vdd pmos_slvt l=20n nfin=6
Nlc_nn cn cp vss vss nmos_slvt l=20n nfin=5

* third stage with a second weak latch, which evens out the weight of the two inputs
Ndp_p dp cp vdd vdd pmos_slvt l=20n nfin=19 $ fanout about 3
Ndp_n dp cp vss vss nmos_slvt l=20n nfin=16
Ndn_p dn cn vdd vdd pmos_slvt l=20n nfin=19
Ndn_n dn cn vss vss nmos_slvt l=20n nfin=16
Nld_pp dp dn vdd vdd pmos_slvt l=20n nfin=8 $ 45 % of the stage
Nld_pn dp dn vss vss nmos_slvt l=20n nfin=7
Nld_np dn dp vdd vdd pmos_slvt l=20n nfin=8
Nld_nn dn dp vss vss nmos_slvt l=20n nfin=7

* predriver on dn, and its copy on dp so both latch sides carry one load
Npre_p pre dn vdd vdd pmos_slvt l=20n nfin=47 $ fanout about 2.4
Npre_n pre dn vss vss nmos_slvt l=20n nfin=40
Ndum_p dummy dp vdd vdd pmos_slvt l=20n nfin=47
Ndum_n dummy dp vss vss nmos_slvt l=20n nfin=40

* output driver
Nout_p out pre vdd vdd pmos_slvt l=20n nfin=112 $ 20 fF in about 4 ps, short enough that its own offset stays near 0.1 ps
Nout_n out pre vss vss nmos_slvt l=20n nfin=96

* wire
Cw_inp inp vss {cwire*wire_div}
Cw_inn inn vss {cwire*wire_div}
Cw_ap ap vss {cwire*wire_div}
Cw_an an vss {cwire*wire_div}
Cw_bp bp vss {cwire*wire_div}
Cw_bn bn vss {cwire*wire_div}
Cw_cp cp vss {cwire*wire_div}
Cw_cn cn vss {cwire*wire_div}
Cw_dp dp vss {cwire*wire_div}
Cw_dn dn vss {cwire*wire_div}
Cw_pre pre vss {cwire*wire_div}
Cw_dummy dummy vss {cwire*wire_div}
Cw_out out vss {cwire*wire_div}
.ends outbuf
