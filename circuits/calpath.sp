* calpath: VCO divide-by-2 for the band search and the divider input mux

.subckt calpath vp vn i_tap cal_sel cal_en div_in vdd vss

* VCO receivers
* The vp and vn inputs sit on the same nfin=2 pair as the VCO dummy loads. Both
* receivers feed one clock phase each of the divide-by-2, so vp and vn see equal loads.
Nrpp rp vp vdd vdd pmos_lvt l=20n nfin=2 $ input size matched to the VCO dummies
Nrpe rp cal_en vdd vdd pmos_lvt l=20n nfin=1 $ holds rp high when off
Nrpn rp vp sp vss nmos_lvt l=20n nfin=2 $ input size matched to the VCO dummies
Nrpf sp cal_en vss vss nmos_lvt l=20n nfin=3 $ enable foot, wider to keep the edge
Nrnp rn vn vdd vdd pmos_lvt l=20n nfin=2 $ input size matched to the VCO dummies
Nrne rn cal_en vdd vdd pmos_lvt l=20n nfin=1 $ holds rn high when off
Nrnn rn vn sn vss nmos_lvt l=20n nfin=2 $ input size matched to the VCO dummies
Nrnf sn cal_en vss vss nmos_lvt l=20n nfin=3 $ enable foot, wider to keep the edge

* divide-by-2, C2MOS master and slave
* The master is transparent while rp is high and the slave while rn is high. With
* cal_en low both clocks sit high, only pull-downs are enabled and the loop stops.
Nmdp m1 d vdd vdd pmos_lvt l=20n nfin=2 $ minimum at 7.5 GHz
Nmcp m rn m1 vdd pmos_lvt l=20n nfin=2 $ clock load equal on rp and rn
Nmcn m rp m2 vss nmos_lvt l=20n nfin=2 $ clock load equal on rp and rn
Nmdn m2 d vss vss nmos_lvt l=20n nfin=2 $ minimum at 7.5 GHz
Nsdp s1 m vdd vdd pmos_lvt l=20n nfin=2 $ minimum at 7.5 GHz
Nscp s rp s1 vdd pmos_lvt l=20n nfin=2 $ clock load equal on rp and rn
Nscn s rn s2 vss nmos_lvt l=20n nfin=2 $ clock load equal on rp and rn
Nsdn s2 m vss vss nmos_lvt l=20n nfin=2 $ minimum at 7.5 GHz
Nfdp d s vdd vdd pmos_lvt l=20n nfin=2 $ drives master and mux
Nfdn d s vss vss nmos_lvt l=20n nfin=2 $ drives master and mux

* i_tap receiver
Ntip ti i_tap vdd vdd pmos_lvt l=20n nfin=2 $ fixed load on i_tap
Ntin ti i_tap vss vss nmos_lvt l=20n nfin=2 $ fixed load on i_tap

* 2:1 mux
Nsip selb cal_sel vdd vdd pmos_lvt l=20n nfin=1 $ static
Nsin selb cal_sel vss vss nmos_lvt l=20n nfin=1 $ static
Ngcn mx cal_sel d vss nmos_lvt l=20n nfin=2 $ pass gate, divide-by-2 side
Ngcp mx selb d vdd pmos_lvt l=20n nfin=2 $ pass gate, divide-by-2 side
Ngin mx selb ti vss nmos_lvt l=20n nfin=2 $ pass gate, i_tap side
Ngip mx cal_sel ti vdd pmos_lvt l=20n nfin=2 $ pass gate, i_tap side

* output driver
Nop div_in mx vdd vdd pmos_lvt l=20n nfin=3 $ drives the counter clock tree
Non div_in mx vss vss nmos_lvt l=20n nfin=3 $ drives the counter clock tree

* wire load
Crp rp vss {cwire}
Crn rn vss {cwire}
Csp sp vss {cwire}
Csn sn vss {cwire}
Cm m vss {cwire}
Cm1 m1 vss {cwire}
Cm2 m2 vss {cwire}
Cs s vss {cwire}
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Cd d vss {cwire}
Cti ti vss {cwire}
Cselb selb vss {cwire}
Cmx mx vss {cwire}
Cdiv div_in vss {cwire}

.ends calpath
