* pfd: dynamic three-state PFD with delayed reset and a latched slip flag

.subckt pfd ref fb clr up upb dn dnb slip vdd vss

* clr pulls ra and fa low and cuts their precharge, so up and dn stay low and an edge
* during clr sets nothing. An input still high when clr falls precharges only after it falls.

* ref side, bu falls on a ref rising edge
Nrp0 ra2 clr vdd vdd pmos_lvt l=20n nfin=2 $ no precharge during clear, two fins so the stack keeps its speed
Nrp1 ra1 ref ra2 vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nrp2 ra rst ra1 vdd pmos_lvt l=20n nfin=1 $ no precharge during reset
Nrn1 ra rst vss vss nmos_lvt l=20n nfin=1 $ reset discharge
Nrnc ra clr vss vss nmos_lvt l=20n nfin=1 $ clear discharge, minimum to keep ra light
Nrp3 bu ra vdd vdd pmos_lvt l=20n nfin=1 $ restores bu on reset
Nrn2 bu ref rb1 vss nmos_lvt l=20n nfin=2 $ two-stack at speed
Nrn3 rb1 ra vss vss nmos_lvt l=20n nfin=2 $ two-stack at speed
Nrip up bu vdd vdd pmos_lvt l=20n nfin=2 $ drives the pump and the gates
Nrin up bu vss vss nmos_lvt l=20n nfin=1 $ drives the pump and the gates
Nrbp upb up vdd vdd pmos_lvt l=20n nfin=2 $ pump switch gate
Nrbn upb up vss vss nmos_lvt l=20n nfin=1 $ pump switch gate

* fb side, bd falls on a fb rising edge
Nfp0 fa2 clr vdd vdd pmos_lvt l=20n nfin=2 $ no precharge during clear, two fins so the stack keeps its speed
Nfp1 fa1 fb fa2 vdd pmos_lvt l=20n nfin=1 $ precharge, minimum
Nfp2 fa rst fa1 vdd pmos_lvt l=20n nfin=1 $ no precharge during reset
Nfn1 fa rst vss vss nmos_lvt l=20n nfin=1 $ reset discharge
Nfnc fa clr vss vss nmos_lvt l=20n nfin=1 $ clear discharge, minimum to keep fa light
Nfp3 bd fa vdd vdd pmos_lvt l=20n nfin=1 $ restores bd on reset
Nfn2 bd fb fb1 vss nmos_lvt l=20n nfin=2 $ two-stack at speed
Nfn3 fb1 fa vss vss nmos_lvt l=20n nfin=2 $ two-stack at speed
Nfip dn bd vdd vdd pmos_lvt l=20n nfin=2 $ drives the pump and the gates
Nfin dn bd vss vss nmos_lvt l=20n nfin=1 $ drives the pump and the gates
Nfbp dnb dn vdd vdd pmos_lvt l=20n nfin=2 $ pump switch gate
Nfbn dnb dn vss vss nmos_lvt l=20n nfin=1 $ pump switch gate

* reset, both bu and bd low, then two inverters
Nrsp1 rs1 bu vdd vdd pmos_lvt l=20n nfin=2 $ NOR pull-up stack
Nrsp2 rsn bd rs1 vdd pmos_lvt l=20n nfin=2 $ NOR pull-up stack
Nrsn1 rsn bu vss vss nmos_lvt l=20n nfin=1 $ minimum
Nrsn2 rsn bd vss vss nmos_lvt l=20n nfin=1 $ minimum
Nd1p rsd rsn vdd vdd pmos_lvt l=40n nfin=1 $ long for the dead-zone delay
Nd1n rsd rsn vss vss nmos_lvt l=40n nfin=1 $ long for the dead-zone delay
Nd2p rst rsd vdd vdd pmos_lvt l=20n nfin=2 $ drives four gates
Nd2n rst rsd vss vss nmos_lvt l=20n nfin=2 $ drives four gates

* slip, sampled at the end of each pulse
* The pulse-end clock wb samples an RC copy of itself, so a pulse longer than the
* RC delay leaves wd low at the sample and sets slip until the next pulse ends.
Nwp1 w1 up vdd vdd pmos_lvt l=20n nfin=2 $ NOR pull-up stack
Nwp2 wb dn w1 vdd pmos_lvt l=20n nfin=2 $ NOR pull-up stack
Nwn1 wb up vss vss nmos_lvt l=20n nfin=1 $ minimum
Nwn2 wb dn vss vss nmos_lvt l=20n nfin=1 $ minimum
Rslip wb wd {12k*rscale}
Cslip wd vss {7f*cscale}
Nsp1 s1 wd vdd vdd pmos_lvt l=20n nfin=1 $ TSPC, minimum
Nsp2 sx wb s1 vdd pmos_lvt l=20n nfin=1 $ TSPC, minimum
Nsn1 sx wd vss vss nmos_lvt l=20n nfin=1 $ TSPC, minimum
Nsp3 sy wb vdd vdd pmos_lvt l=20n nfin=1 $ TSPC, minimum
Nsn2 sy sx s2 vss nmos_lvt l=20n nfin=1 $ TSPC, minimum
Nsn3 s2 wb vss vss nmos_lvt l=20n nfin=1 $ TSPC, minimum
Nsp4 slip sy vdd vdd pmos_lvt l=20n nfin=1 $ TSPC, minimum
Nsn4 slip wb s3 vss nmos_lvt l=20n nfin=1 $ TSPC, minimum
Nsn5 s3 sy vss vss nmos_lvt l=20n nfin=1 $ TSPC, minimum

* wire load
Cra2 ra2 vss {cwire}
Cra1 ra1 vss {cwire}
Cra ra vss {cwire}
Cbu bu vss {cwire}
Crb1 rb1 vss {cwire}
Cfa2 fa2 vss {cwire}
Cfa1 fa1 vss {cwire}
Cfa fa vss {cwire}
Cbd bd vss {cwire}
Cfb1 fb1 vss {cwire}
Crs1 rs1 vss {cwire}
Crsn rsn vss {cwire}
Crsd rsd vss {cwire}
Crst rst vss {cwire}
Cw1 w1 vss {cwire}
Cwb wb vss {cwire}
Cs1 s1 vss {cwire}
Csx sx vss {cwire}
Csy sy vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}

.ends pfd
