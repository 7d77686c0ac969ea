* Rouqa output buffer, differential to single-ended
.subckt outbuf inp inn out vdd vss

* AC coupling and self-biased input inverters
Ccp inp ap {10f*cscale}
Ccn inn an {10f*cscale}
Rbp ap bp {200k*rscale}
Rbn an bn {200k*rscale}
Nap_p bp ap vdd vdd pmos_lvt l=20n nfin=2 $ small input cap so the coupling cap barely divides
Nap_n bp ap vss vss nmos_lvt l=20n nfin=2 $ as above
Nan_p bn an vdd vdd pmos_lvt l=20n nfin=2 $ as above
Nan_n bn an vss vss nmos_lvt l=20n nfin=2 $ as above

* second stage with an equal-strength latch, so each edge lands midway between the two inputs
Ncp_p cp bp vdd vdd pmos_lvt l=20n nfin=2 $ same strength as the latch
Ncp_n cp bp vss vss nmos_lvt l=20n nfin=2 $ as above
Ncn_p cn bn vdd vdd pmos_lvt l=20n nfin=2 $ as above
Ncn_n cn bn vss vss nmos_lvt l=20n nfin=2 $ as above
Nxp_p cp cn vdd vdd pmos_lvt l=20n nfin=2 $ latch
Nxp_n cp cn vss vss nmos_lvt l=20n nfin=2 $ latch
Nxn_p cn cp vdd vdd pmos_lvt l=20n nfin=2 $ latch
Nxn_n cn cp vss vss nmos_lvt l=20n nfin=2 $ latch

* output driver and its mirror-image dummy
Nout_p out cn vdd vdd pmos_lvt l=20n nfin=7 $ one fin over the NMOS centres the duty for 20 fF at 3.2 GHz
Nout_n out cn vss vss nmos_lvt l=20n nfin=6 $ 20 fF load at 3.2 GHz
Ndum_p dummy cp vdd vdd pmos_lvt l=20n nfin=7 $ balances the load on cp against cn
Ndum_n dummy cp vss vss nmos_lvt l=20n nfin=6 $ as above

* wire
Cw_inp inp vss {cwire*wire_div}
Cw_inn inn vss {cwire*wire_div}
Cw_ap ap vss {cwire*wire_div}
Cw_an an vss {cwire*wire_div}
Cw_bp bp vss {cwire*wire_div}
Cw_bn bn vss {cwire*wire_div}
Cw_cp cp vss {cwire*wire_div}
Cw_cn cn vss {cwire*wire_div}
Cw_out out vss {cwire*wire_div}
Cw_dummy dummy vss {cwire*wire_div}
.ends outbuf
