* chargepump: current-steering pump, Icp = 15 uA + 3 uA x code, replica-held idle node

.subckt chargepump up upb dn dnb icp3 icp2 icp1 icp0 hold preset vmid ib vctrl vc1 vdd vss

* control inverters
Nholdp holdb hold vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nholdn holdb hold vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npresp presetb preset vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npresn presetb preset vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* reference diode, 7.5 uA from the bias cell at 1.5 uA per fin
Nib ib ib vdd vdd pmos_lvt l=40n nfin=5 $ 1.5 uA per fin, the DAC unit density

* code DAC, summing Icp/2 into the n diode
Nbase nsum ib vdd vdd pmos_lvt l=40n nfin=5 $ 7.5 uA, the 15 uA floor
Nbit0 b0 ib vdd vdd pmos_lvt l=40n nfin=1 $ 1.5 uA
Nbit1 b1 ib vdd vdd pmos_lvt l=40n nfin=2 $ 3 uA
Nbit2 b2 ib vdd vdd pmos_lvt l=40n nfin=4 $ 6 uA
Nbit3 b3 ib vdd vdd pmos_lvt l=40n nfin=8 $ 12 uA
Nsw0 b0 icp0 nsum vss nmos_slvt l=20n nfin=1 $ series switch, drop well under 0.1 V
Nsw1 b1 icp1 nsum vss nmos_slvt l=20n nfin=1 $ series switch, drop well under 0.1 V
Nsw2 b2 icp2 nsum vss nmos_slvt l=20n nfin=2 $ series switch, drop well under 0.1 V
Nsw3 b3 icp3 nsum vss nmos_slvt l=20n nfin=4 $ series switch, drop well under 0.1 V

* output mirrors, 1:2
Nsum nsum nsum vss vss nmos_lvt l=40n nfin=8 $ 1.9 uA per fin at code 5
Ndnsrc sd nsum vss vss nmos_lvt l=40n nfin=16 $ Icp, twice the diode
Ncopy pg nsum vss vss nmos_lvt l=40n nfin=8 $ Icp/2 into the p diode
Npd pg pg vdd vdd pmos_lvt l=40n nfin=12 $ 1.25 uA per fin at code 5
Nupsrc su pg vdd vdd pmos_lvt l=40n nfin=24 $ Icp, twice the diode

* hold, both mirrors off
Nholdn2 nsum hold vss vss nmos_lvt l=20n nfin=4 $ sinks up to 30 uA of DAC current in hold
Nholdp2 pg holdb vdd vdd pmos_lvt l=20n nfin=1 $ p diode has no current then

* steering switches
Nswup vctrl upb su vdd pmos_slvt l=20n nfin=6 $ under 30 mV drop at 60 uA
Nswupi vrep up su vdd pmos_slvt l=20n nfin=6 $ matches the output switch
Nswdn vctrl dn sd vss nmos_slvt l=20n nfin=4 $ under 30 mV drop at 60 uA
Nswdni vrep dnb sd vss nmos_slvt l=20n nfin=4 $ matches the output switch

* replica follower holding the idle node at vctrl
Nrin1 rld vctrl rtail vss nmos_slvt l=20n nfin=2 $ low Vt for the low end of the range
Nrin2 vrep vrep rtail vss nmos_slvt l=20n nfin=2 $ low Vt for the low end of the range
Nrld1 rld rld vdd vdd pmos_lvt l=20n nfin=2 $ load mirror
Nrld2 vrep rld vdd vdd pmos_lvt l=20n nfin=2 $ load mirror
Nrtail rtail nsum vss vss nmos_lvt l=40n nfin=2 $ Icp/8 tail

* preset to vmid
Nprvn vctrl preset vmid vss nmos_slvt l=20n nfin=8 $ C2 and the R side
Nprvp vctrl presetb vmid vdd pmos_slvt l=20n nfin=8 $ C2 and the R side
Nprcn vc1 preset vmid vss nmos_slvt l=20n nfin=48 $ C1 within 30 ns
Nprcp vc1 presetb vmid vdd pmos_slvt l=20n nfin=48 $ C1 within 30 ns

* wire load
Choldb holdb vss {cwire}
Cpresetb presetb vss {cwire}
Cnsum nsum vss {cwire}
Cb0 b0 vss {cwire}
Cb1 b1 vss {cwire}
Cb2 b2 vss {cwire}
Cb3 b3 vss {cwire}
Cpg pg vss {cwire}
Csu su vss {cwire}
Csd sd vss {cwire}
Cvrep vrep vss {cwire}
Crld rld vss {cwire}
Crtail rtail vss {cwire}

.ends chargepump
