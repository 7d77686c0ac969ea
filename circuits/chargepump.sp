* chargepump: steering pump whose idle branch sets the up current equal to the down current

.subckt chargepump up upb dn dnb icp3 icp2 icp1 icp0 hold preset vmid ib vctrl vc1 vdd vss
* upb and dnb stay in the port list unused; the switch drive makes its own complements.

* control inverters
Nholdp holdb hold vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nholdn holdb hold vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npresp presetb preset vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npresn presetb preset vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* reference diode, 7.5 uA from the bias cell
Nib ib ib vdd vdd pmos_lvt l=40n nfin=5 $ 1.5 uA per fin, the DAC unit density

* code DAC, Icp/2 into the down diode
Nbase nsum ib vdd vdd pmos_lvt l=40n nfin=5 $ 7.5 uA, the 15 uA floor
Nbit0 b0 ib vdd vdd pmos_lvt l=40n nfin=1 $ 1.5 uA
Nbit1 b1 ib vdd vdd pmos_lvt l=40n nfin=2 $ 3 uA
Nbit2 b2 ib vdd vdd pmos_lvt l=40n nfin=4 $ 6 uA
Nbit3 b3 ib vdd vdd pmos_lvt l=40n nfin=8 $ 12 uA
Nsw0 b0 icp0 nsum vss nmos_slvt l=20n nfin=1 $ series switch, drop well under 0.1 V
Nsw1 b1 icp1 nsum vss nmos_slvt l=20n nfin=1 $ series switch, drop well under 0.1 V
Nsw2 b2 icp2 nsum vss nmos_slvt l=20n nfin=2 $ series switch, drop well under 0.1 V
Nsw3 b3 icp3 nsum vss nmos_slvt l=20n nfin=4 $ series switch, drop well under 0.1 V

* down source, which sets Icp
Nsum nsum nsum vss vss nmos_lvt l=40n nfin=16 $ 0.9 uA per fin at code 5
Ndnsrc sd nsum vss vss nmos_lvt l=40n nfin=31 $ 31 not 32, for the DAC's higher drain voltage

* up source, its gate driven by the idle-node amplifier
Nupsrc su vbp vdd vdd pmos_slvt l=40n nfin=32 $ 0.9 uA per fin at code 5, slvt for vdd - 0.15 V
Cbp vbp vss {0.25p*cscale}

* up gate preset while held
* A diode copy of the up source drives vbp in hold, so after a cold start the amplifier only trims.
Ncopy pgs nsum vss vss nmos_lvt l=40n nfin=16 $ Icp/2, fast enough for a 6 ns hold
Nhpc pg hold pgs vss nmos_lvt l=20n nfin=4 $ copy current in hold only
Npd pg pg vdd vdd pmos_slvt l=40n nfin=16 $ the up source density
Nhpbn vbp hold pg vss nmos_rvt l=20n nfin=16 $ rvt, so its leakage at 110 C does not offset the amplifier
Nhpbp vbp holdb pg vdd pmos_rvt l=20n nfin=16 $ rvt, so its leakage at 110 C does not offset the amplifier

* complement of up, so up and dn pass the same number of PFD stages
Nubp upbar up vdd vdd pmos_lvt l=20n nfin=3 $ equal rise and fall
Nubn upbar up vss vss nmos_lvt l=20n nfin=2 $ equal rise and fall

* switch drive
* Each switch pair has a latch: an idle switch opens only after its output switch has closed, and
* an output switch opens only after its idle switch has closed, so the source node never floats.
* Hold forces both pairs to the idle switch.
Nusp1 usetp upbar vdd vdd pmos_lvt l=20n nfin=2 $ NOR, up request
Nusp2 upset hold usetp vdd pmos_lvt l=20n nfin=2 $ NOR, up request
Nusn1 upset upbar vss vss nmos_lvt l=20n nfin=1 $ NOR, up request
Nusn2 upset hold vss vss nmos_lvt l=20n nfin=1 $ NOR, up request
Nuop1 uoutp upset vdd vdd pmos_lvt l=20n nfin=4 $ NOR, up output gate
Nuop2 upout upidle uoutp vdd pmos_lvt l=20n nfin=4 $ NOR, up output gate
Nuon1 upout upset vss vss nmos_lvt l=20n nfin=2 $ NOR, up output gate
Nuon2 upout upidle vss vss nmos_lvt l=20n nfin=2 $ NOR, up output gate
Nuip1 uidlp1 upbar vdd vdd pmos_lvt l=20n nfin=6 $ NOR3, up idle gate
Nuip2 uidlp2 hold uidlp1 vdd pmos_lvt l=20n nfin=6 $ NOR3, up idle gate
Nuip3 upidle upout uidlp2 vdd pmos_lvt l=20n nfin=6 $ NOR3, up idle gate
Nuin1 upidle upbar vss vss nmos_lvt l=20n nfin=2 $ NOR3, up idle gate
Nuin2 upidle hold vss vss nmos_lvt l=20n nfin=2 $ NOR3, up idle gate
Nuin3 upidle upout vss vss nmos_lvt l=20n nfin=2 $ NOR3, up idle gate
Ndsn1 dsetn dn vss vss nmos_lvt l=20n nfin=2 $ NAND, dn request
Ndsn2 dnset holdb dsetn vss nmos_lvt l=20n nfin=2 $ NAND, dn request
Ndsp1 dnset dn vdd vdd pmos_lvt l=20n nfin=1 $ NAND, dn request
Ndsp2 dnset holdb vdd vdd pmos_lvt l=20n nfin=1 $ NAND, dn request
Ndon1 doutn dnset vss vss nmos_lvt l=20n nfin=4 $ NAND, dn output gate
Ndon2 dnout dnidle doutn vss nmos_lvt l=20n nfin=4 $ NAND, dn output gate
Ndop1 dnout dnset vdd vdd pmos_lvt l=20n nfin=2 $ NAND, dn output gate
Ndop2 dnout dnidle vdd vdd pmos_lvt l=20n nfin=2 $ NAND, dn output gate
Ndin1 didln1 dn vss vss nmos_lvt l=20n nfin=6 $ NAND3, dn idle gate
Ndin2 didln2 holdb didln1 vss nmos_lvt l=20n nfin=6 $ NAND3, dn idle gate
Ndin3 dnidle dnout didln2 vss nmos_lvt l=20n nfin=6 $ NAND3, dn idle gate
Ndip1 dnidle dn vdd vdd pmos_lvt l=20n nfin=2 $ NAND3, dn idle gate
Ndip2 dnidle holdb vdd vdd pmos_lvt l=20n nfin=2 $ NAND3, dn idle gate
Ndip3 dnidle dnout vdd vdd pmos_lvt l=20n nfin=2 $ NAND3, dn idle gate

* steering switches
Nswup vctrl upout su vdd pmos_slvt l=20n nfin=6 $ code 15 at the top of the range at ss
Nswupi vidle upidle su vdd pmos_slvt l=20n nfin=6 $ matches the output switch
Nswdn vctrl dnout sd vss nmos_slvt l=20n nfin=6 $ code 15 at the bottom of the range
Nswdni vidle dnidle sd vss nmos_slvt l=20n nfin=6 $ matches the output switch

* idle node reservoir
* For the one-sided part of each pulse the idle node takes one source alone. Left at its wiring
* capacitance it swung 160 mV, put the down source in triode and cut the pump gain near lock to
* 15 % of Icp a picosecond; 100 fF keeps 30 ps of error to 7 mV.
Cidle vidle vss {100f*cscale}

* idle-node amplifier
* It moves vbp until the idle node sits at vctrl, and the idle node only sits still when the up
* current equals the down current, so the two sources match at the present vctrl.
Nain1 ad1 vctrl atail vss nmos_slvt l=40n nfin=8 $ low Vt for vctrl down to 0.15 V
Nain2 ad2 vidle atail vss nmos_slvt l=40n nfin=8 $ low Vt for vctrl down to 0.15 V
Nald1 ad1 ad1 as1 vdd pmos_slvt l=40n nfin=4 $ low Vgs for vctrl up to vdd - 0.15 V
Nald2 ad2 ad2 as2 vdd pmos_slvt l=40n nfin=4 $ low Vgs for vctrl up to vdd - 0.15 V
Nao1 anm ad1 as3 vdd pmos_slvt l=40n nfin=4 $ output mirror
Nao2 vbp ad2 as4 vdd pmos_slvt l=40n nfin=4 $ output mirror, vbp free of the input range
Nanm anm anm an1 vss nmos_rvt l=40n nfin=1 $ output mirror
Nano vbp anm an2 vss nmos_rvt l=40n nfin=1 $ output mirror
* The 45 mV the resistors drop cuts the mirrors' share of the offset to a third.
Ras1 vdd as1 {120k*rscale}
Ras2 vdd as2 {120k*rscale}
Ras3 vdd as3 {120k*rscale}
Ras4 vdd as4 {120k*rscale}
Ran1 an1 vss {200k*rscale}
Ran2 an2 vss {200k*rscale}
Natref atref ib vdd vdd pmos_lvt l=40n nfin=1 $ 1.5 uA
Natd atref atref vss vss nmos_lvt l=40n nfin=2 $ tail reference
Natail atail atref vss vss nmos_lvt l=40n nfin=1 $ 0.75 uA at any code
* The amplifier runs only while both sources feed the idle node, so a long one-sided pulse
* leaves vbp where the idle state set it.
Nastu atref upidle vss vss nmos_lvt l=20n nfin=1 $ stops the tail while up is on
Nastd atref dnout vss vss nmos_lvt l=20n nfin=1 $ stops the tail while dn is on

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
Csd sd vss {cwire}
Csu su vss {cwire}
Cvbp vbp vss {cwire}
Cpgs pgs vss {cwire}
Cpg pg vss {cwire}
Cupbar upbar vss {cwire}
Cusetp usetp vss {cwire}
Cupset upset vss {cwire}
Cuoutp uoutp vss {cwire}
Cupout upout vss {cwire}
Cuidlp1 uidlp1 vss {cwire}
Cuidlp2 uidlp2 vss {cwire}
Cupidle upidle vss {cwire}
Cdsetn dsetn vss {cwire}
Cdnset dnset vss {cwire}
Cdoutn doutn vss {cwire}
Cdnout dnout vss {cwire}
Cdidln1 didln1 vss {cwire}
Cdidln2 didln2 vss {cwire}
Cdnidle dnidle vss {cwire}
Cvidle vidle vss {cwire}
Cad1 ad1 vss {cwire}
Cad2 ad2 vss {cwire}
Cas1 as1 vss {cwire}
Cas2 as2 vss {cwire}
Cas3 as3 vss {cwire}
Cas4 as4 vss {cwire}
Canm anm vss {cwire}
Can1 an1 vss {cwire}
Can2 an2 vss {cwire}
Catref atref vss {cwire}
Catail atail vss {cwire}

.ends chargepump
