* chargepump: steering pump whose idle branch sets the up current equal to the down current

.subckt chargepump up upb dn dnb icp3 icp2 icp1 icp0 hold preset vmid ib vctrl vc1 vdd vss
* upb and dnb stay in the port list unused; the switch drive makes its own complements.

* control inverters
Nholdp holdb hold vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nholdn holdb hold vss vss nmos_lvt l=20n nfin=1
Npresp presetb preset vdd vdd pmos_lvt l=20n nfin=1
Npresn presetb preset vss vss nmos_lvt l=20n nfin=1

* tail reference, 7.5 uA from the bias cell
Nib ib ib vdd vdd pmos_lvt l=40n nfin=5 $ 1.5 uA per fin

* down reference, vdd/2 across Rtop
* The 32 replica lines and the down source lines below are each a separate device with its own
* source resistor, so their threshold offsets average. A line's 15 mV moves its current by about
* 11 %, against the 0.1 V on its resistor plus its own 1/gm, and the 32 replica lines leave 1.9 %
* of that and the 16 down lines of code 3 leave 2.7 %.
Rtop vdd x {7.1k*rscale}
Nrep0 x g r0 vss nmos_lvt l=20n nfin=1 $ 1.5 uA, a down line
Nrep1 x g r1 vss nmos_lvt l=20n nfin=1
Nrep2 x g r2 vss nmos_lvt l=20n nfin=1
Nrep3 x g r3 vss nmos_lvt l=20n nfin=1
Nrep4 x g r4 vss nmos_lvt l=20n nfin=1
Nrep5 x g r5 vss nmos_lvt l=20n nfin=1
Nrep6 x g r6 vss nmos_lvt l=20n nfin=1
Nrep7 x g r7 vss nmos_lvt l=20n nfin=1
Nrep8 x g r8 vss nmos_lvt l=20n nfin=1
Nrep9 x g r9 vss nmos_lvt l=20n nfin=1
Nrep10 x g r10 vss nmos_lvt l=20n nfin=1
Nrep11 x g r11 vss nmos_lvt l=20n nfin=1
Nrep12 x g r12 vss nmos_lvt l=20n nfin=1
Nrep13 x g r13 vss nmos_lvt l=20n nfin=1
Nrep14 x g r14 vss nmos_lvt l=20n nfin=1
Nrep15 x g r15 vss nmos_lvt l=20n nfin=1
Nrep16 x g r16 vss nmos_lvt l=20n nfin=1
Nrep17 x g r17 vss nmos_lvt l=20n nfin=1
Nrep18 x g r18 vss nmos_lvt l=20n nfin=1
Nrep19 x g r19 vss nmos_lvt l=20n nfin=1
Nrep20 x g r20 vss nmos_lvt l=20n nfin=1
Nrep21 x g r21 vss nmos_lvt l=20n nfin=1
Nrep22 x g r22 vss nmos_lvt l=20n nfin=1
Nrep23 x g r23 vss nmos_lvt l=20n nfin=1
Nrep24 x g r24 vss nmos_lvt l=20n nfin=1
Nrep25 x g r25 vss nmos_lvt l=20n nfin=1
Nrep26 x g r26 vss nmos_lvt l=20n nfin=1
Nrep27 x g r27 vss nmos_lvt l=20n nfin=1
Nrep28 x g r28 vss nmos_lvt l=20n nfin=1
Nrep29 x g r29 vss nmos_lvt l=20n nfin=1
Nrep30 x g r30 vss nmos_lvt l=20n nfin=1
Nrep31 x g r31 vss nmos_lvt l=20n nfin=1
Rrep0 r0 vss {66.7k*rscale}
Rrep1 r1 vss {66.7k*rscale}
Rrep2 r2 vss {66.7k*rscale}
Rrep3 r3 vss {66.7k*rscale}
Rrep4 r4 vss {66.7k*rscale}
Rrep5 r5 vss {66.7k*rscale}
Rrep6 r6 vss {66.7k*rscale}
Rrep7 r7 vss {66.7k*rscale}
Rrep8 r8 vss {66.7k*rscale}
Rrep9 r9 vss {66.7k*rscale}
Rrep10 r10 vss {66.7k*rscale}
Rrep11 r11 vss {66.7k*rscale}
Rrep12 r12 vss {66.7k*rscale}
Rrep13 r13 vss {66.7k*rscale}
Rrep14 r14 vss {66.7k*rscale}
Rrep15 r15 vss {66.7k*rscale}
Rrep16 r16 vss {66.7k*rscale}
Rrep17 r17 vss {66.7k*rscale}
Rrep18 r18 vss {66.7k*rscale}
Rrep19 r19 vss {66.7k*rscale}
Rrep20 r20 vss {66.7k*rscale}
Rrep21 r21 vss {66.7k*rscale}
Rrep22 r22 vss {66.7k*rscale}
Rrep23 r23 vss {66.7k*rscale}
Rrep24 r24 vss {66.7k*rscale}
Rrep25 r25 vss {66.7k*rscale}
Rrep26 r26 vss {66.7k*rscale}
Rrep27 r27 vss {66.7k*rscale}
Rrep28 r28 vss {66.7k*rscale}
Rrep29 r29 vss {66.7k*rscale}
Rrep30 r30 vss {66.7k*rscale}
Rrep31 r31 vss {66.7k*rscale}
Rhalf1 vdd vr {400k*rscale}
Rhalf2 vr vss {400k*rscale}

* amplifier holding x at vr
* Twelve lines a side cut the pair's offset to 6.1 mV, and the 0.12 V on each load's resistor cuts a
* load's share to a fifth, so the current moves by about 2 % per 15 mV against the 0.35 V on Rtop.
* The tail is a resistor, because a mirror of ib spreads threefold under mismatch and pushed the
* loads up into the pair's headroom. The switch opens when the bias cell stops ib.
Nrtsw rts ib vdd vdd pmos_slvt l=20n nfin=4 $ tail switch, on while ib runs
Rt rts rt {16.7k*rscale}
Nrx0 dx x rt vdd pmos_slvt l=20n nfin=1 $ one of twelve input lines
Nrx1 dx x rt vdd pmos_slvt l=20n nfin=1
Nrx2 dx x rt vdd pmos_slvt l=20n nfin=1
Nrx3 dx x rt vdd pmos_slvt l=20n nfin=1
Nrx4 dx x rt vdd pmos_slvt l=20n nfin=1
Nrx5 dx x rt vdd pmos_slvt l=20n nfin=1
Nrx6 dx x rt vdd pmos_slvt l=20n nfin=1
Nrx7 dx x rt vdd pmos_slvt l=20n nfin=1
Nrx8 dx x rt vdd pmos_slvt l=20n nfin=1
Nrx9 dx x rt vdd pmos_slvt l=20n nfin=1
Nrx10 dx x rt vdd pmos_slvt l=20n nfin=1
Nrx11 dx x rt vdd pmos_slvt l=20n nfin=1
Nrv0 g vr rt vdd pmos_slvt l=20n nfin=1 $ one of twelve on the vr side
Nrv1 g vr rt vdd pmos_slvt l=20n nfin=1
Nrv2 g vr rt vdd pmos_slvt l=20n nfin=1
Nrv3 g vr rt vdd pmos_slvt l=20n nfin=1
Nrv4 g vr rt vdd pmos_slvt l=20n nfin=1
Nrv5 g vr rt vdd pmos_slvt l=20n nfin=1
Nrv6 g vr rt vdd pmos_slvt l=20n nfin=1
Nrv7 g vr rt vdd pmos_slvt l=20n nfin=1
Nrv8 g vr rt vdd pmos_slvt l=20n nfin=1
Nrv9 g vr rt vdd pmos_slvt l=20n nfin=1
Nrv10 g vr rt vdd pmos_slvt l=20n nfin=1
Nrv11 g vr rt vdd pmos_slvt l=20n nfin=1
Nldx dx dx ldx vss nmos_slvt l=20n nfin=3 $ mirror load
Nldg g dx ldg vss nmos_slvt l=20n nfin=3
Rldx ldx vss {33.3k*rscale}
Rldg ldg vss {33.3k*rscale}
* With the tail off this pulls g, and with it Icp, to zero.
Rgoff g vss {10meg*rscale}
Cg g vss {1p*cscale}

* down source, 1.5 uA a line; the code adds lines
* Icp = 1.5 uA x (10 + 2 x code), with the line current set by the replica.
Nbase_0 sd g sbase_0 vss nmos_lvt l=20n nfin=1 $ 1.5 uA
Nbase_1 sd g sbase_1 vss nmos_lvt l=20n nfin=1
Nbase_2 sd g sbase_2 vss nmos_lvt l=20n nfin=1
Nbase_3 sd g sbase_3 vss nmos_lvt l=20n nfin=1
Nbase_4 sd g sbase_4 vss nmos_lvt l=20n nfin=1
Nbase_5 sd g sbase_5 vss nmos_lvt l=20n nfin=1
Nbase_6 sd g sbase_6 vss nmos_lvt l=20n nfin=1
Nbase_7 sd g sbase_7 vss nmos_lvt l=20n nfin=1
Nbase_8 sd g sbase_8 vss nmos_lvt l=20n nfin=1
Nbase_9 sd g sbase_9 vss nmos_lvt l=20n nfin=1
Nbit0_0 b0 g sbit0_0 vss nmos_lvt l=20n nfin=1
Nbit0_1 b0 g sbit0_1 vss nmos_lvt l=20n nfin=1
Nbit1_0 b1 g sbit1_0 vss nmos_lvt l=20n nfin=1
Nbit1_1 b1 g sbit1_1 vss nmos_lvt l=20n nfin=1
Nbit1_2 b1 g sbit1_2 vss nmos_lvt l=20n nfin=1
Nbit1_3 b1 g sbit1_3 vss nmos_lvt l=20n nfin=1
Nbit2_0 b2 g sbit2_0 vss nmos_lvt l=20n nfin=2 $ 3 uA
Nbit2_1 b2 g sbit2_1 vss nmos_lvt l=20n nfin=2
Nbit2_2 b2 g sbit2_2 vss nmos_lvt l=20n nfin=2
Nbit2_3 b2 g sbit2_3 vss nmos_lvt l=20n nfin=2
Nbit3_0 b3 g sbit3_0 vss nmos_lvt l=20n nfin=2
Nbit3_1 b3 g sbit3_1 vss nmos_lvt l=20n nfin=2
Nbit3_2 b3 g sbit3_2 vss nmos_lvt l=20n nfin=2
Nbit3_3 b3 g sbit3_3 vss nmos_lvt l=20n nfin=2
Nbit3_4 b3 g sbit3_4 vss nmos_lvt l=20n nfin=2
Nbit3_5 b3 g sbit3_5 vss nmos_lvt l=20n nfin=2
Nbit3_6 b3 g sbit3_6 vss nmos_lvt l=20n nfin=2
Nbit3_7 b3 g sbit3_7 vss nmos_lvt l=20n nfin=2
Rbase_0 sbase_0 vss {66.7k*rscale}
Rbase_1 sbase_1 vss {66.7k*rscale}
Rbase_2 sbase_2 vss {66.7k*rscale}
Rbase_3 sbase_3 vss {66.7k*rscale}
Rbase_4 sbase_4 vss {66.7k*rscale}
Rbase_5 sbase_5 vss {66.7k*rscale}
Rbase_6 sbase_6 vss {66.7k*rscale}
Rbase_7 sbase_7 vss {66.7k*rscale}
Rbase_8 sbase_8 vss {66.7k*rscale}
Rbase_9 sbase_9 vss {66.7k*rscale}
Rbit0_0 sbit0_0 vss {66.7k*rscale}
Rbit0_1 sbit0_1 vss {66.7k*rscale}
Rbit1_0 sbit1_0 vss {66.7k*rscale}
Rbit1_1 sbit1_1 vss {66.7k*rscale}
Rbit1_2 sbit1_2 vss {66.7k*rscale}
Rbit1_3 sbit1_3 vss {66.7k*rscale}
Rbit2_0 sbit2_0 vss {33.35k*rscale}
Rbit2_1 sbit2_1 vss {33.35k*rscale}
Rbit2_2 sbit2_2 vss {33.35k*rscale}
Rbit2_3 sbit2_3 vss {33.35k*rscale}
Rbit3_0 sbit3_0 vss {33.35k*rscale}
Rbit3_1 sbit3_1 vss {33.35k*rscale}
Rbit3_2 sbit3_2 vss {33.35k*rscale}
Rbit3_3 sbit3_3 vss {33.35k*rscale}
Rbit3_4 sbit3_4 vss {33.35k*rscale}
Rbit3_5 sbit3_5 vss {33.35k*rscale}
Rbit3_6 sbit3_6 vss {33.35k*rscale}
Rbit3_7 sbit3_7 vss {33.35k*rscale}
Nsw0 sd icp0 b0 vss nmos_slvt l=20n nfin=2 $ code switch, a few mV
Nsw1 sd icp1 b1 vss nmos_slvt l=20n nfin=4
Nsw2 sd icp2 b2 vss nmos_slvt l=20n nfin=8
Nsw3 sd icp3 b3 vss nmos_slvt l=20n nfin=16

* up source, its gate driven by the idle-node amplifier
Nupsrc su vbp vdd vdd pmos_slvt l=40n nfin=32 $ 0.9 uA per fin at code 5, slvt for vdd - 0.15 V
* Rbp puts a zero in the idle-node loop. Without it the loop rang with a 15 ns period for about
* 100 ns once pulses began, and the charge per cycle drifted by 0.2 ps of Icp a cycle at ss.
Rbp vbp vbpz {15k*rscale}
Cbp vbpz vss {0.25p*cscale}

* up gate preset
* While preset is high a diode copy of the up source drives vbp, so after a cold start the amplifier
* only trims. Hold leaves vbp to the amplifier, which keeps the idle node at vctrl until release.
Ncopy pgs g cs vss nmos_lvt l=20n nfin=8 $ 12 uA, Icp/2 at code 3
Rcopy cs vss {8.34k*rscale}
Nhpc pg preset pgs vss nmos_lvt l=20n nfin=4 $ copy current in preset only
Npd pg pg vdd vdd pmos_slvt l=40n nfin=16 $ the up source density
Nhpbn vbp preset pg vss nmos_rvt l=20n nfin=16 $ rvt, so its leakage at 110 C does not offset the amplifier
Nhpbp vbp presetb pg vdd pmos_rvt l=20n nfin=16

* complement of up, so up and dn pass the same number of PFD stages
Nubp upbar up vdd vdd pmos_lvt l=20n nfin=3 $ equal rise and fall
Nubn upbar up vss vss nmos_lvt l=20n nfin=2

* switch drive
* Each switch pair has a latch: an idle switch opens only after its output switch has closed, and
* an output switch opens only after its idle switch has closed, so the source node never floats.
* Hold forces both pairs to the idle switch.
Nusp1 usetp upbar vdd vdd pmos_lvt l=20n nfin=2 $ NOR, up request
Nusp2 upset hold usetp vdd pmos_lvt l=20n nfin=2
Nusn1 upset upbar vss vss nmos_lvt l=20n nfin=1
Nusn2 upset hold vss vss nmos_lvt l=20n nfin=1
Nuop1 uoutp upset vdd vdd pmos_lvt l=20n nfin=4 $ NOR, up output gate
Nuop2 upout upidle uoutp vdd pmos_lvt l=20n nfin=4
Nuon1 upout upset vss vss nmos_lvt l=20n nfin=2
Nuon2 upout upidle vss vss nmos_lvt l=20n nfin=2
Nuip1 uidlp1 upbar vdd vdd pmos_lvt l=20n nfin=6 $ NOR3, up idle gate
Nuip2 uidlp2 hold uidlp1 vdd pmos_lvt l=20n nfin=6
Nuip3 upidle upout uidlp2 vdd pmos_lvt l=20n nfin=6
Nuin1 upidle upbar vss vss nmos_lvt l=20n nfin=2
Nuin2 upidle hold vss vss nmos_lvt l=20n nfin=2
Nuin3 upidle upout vss vss nmos_lvt l=20n nfin=2
Ndsn1 dsetn dn vss vss nmos_lvt l=20n nfin=2 $ NAND, dn request
Ndsn2 dnset holdb dsetn vss nmos_lvt l=20n nfin=2
Ndsp1 dnset dn vdd vdd pmos_lvt l=20n nfin=1
Ndsp2 dnset holdb vdd vdd pmos_lvt l=20n nfin=1
Ndon1 doutn dnset vss vss nmos_lvt l=20n nfin=4 $ NAND, dn output gate
Ndon2 dnout dnidle doutn vss nmos_lvt l=20n nfin=4
Ndop1 dnout dnset vdd vdd pmos_lvt l=20n nfin=2
Ndop2 dnout dnidle vdd vdd pmos_lvt l=20n nfin=2
Ndin1 didln1 dn vss vss nmos_lvt l=20n nfin=6 $ NAND3, dn idle gate
Ndin2 didln2 holdb didln1 vss nmos_lvt l=20n nfin=6
Ndin3 dnidle dnout didln2 vss nmos_lvt l=20n nfin=6
Ndip1 dnidle dn vdd vdd pmos_lvt l=20n nfin=2
Ndip2 dnidle holdb vdd vdd pmos_lvt l=20n nfin=2
Ndip3 dnidle dnout vdd vdd pmos_lvt l=20n nfin=2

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
* Each input is four lines, so their offsets average to 10.6 mV for the pair.
Nain1a ad1 vctrl atail vss nmos_slvt l=40n nfin=2 $ one of four lines, low Vt for vctrl down to 0.15 V
Nain1b ad1 vctrl atail vss nmos_slvt l=40n nfin=2
Nain1c ad1 vctrl atail vss nmos_slvt l=40n nfin=2
Nain1d ad1 vctrl atail vss nmos_slvt l=40n nfin=2
Nain2a ad2 vidle atail vss nmos_slvt l=40n nfin=2 $ one of four lines on the idle side
Nain2b ad2 vidle atail vss nmos_slvt l=40n nfin=2
Nain2c ad2 vidle atail vss nmos_slvt l=40n nfin=2
Nain2d ad2 vidle atail vss nmos_slvt l=40n nfin=2
Nald1 ad1 ad1 as1 vdd pmos_slvt l=40n nfin=4 $ low Vgs for vctrl up to vdd - 0.15 V
Nald2 ad2 ad2 as2 vdd pmos_slvt l=40n nfin=4
Nao1 anm ad1 as3 vdd pmos_slvt l=40n nfin=4 $ output mirror
Nao2 vbp ad2 as4 vdd pmos_slvt l=40n nfin=4 $ output mirror, vbp free of the input range
Nanm anm anm an1 vss nmos_rvt l=40n nfin=1 $ output mirror
Nano vbp anm an2 vss nmos_rvt l=40n nfin=1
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
Nprvp vctrl presetb vmid vdd pmos_slvt l=20n nfin=8
Nprcn vc1 preset vmid vss nmos_slvt l=20n nfin=48 $ C1 within 30 ns
Nprcp vc1 presetb vmid vdd pmos_slvt l=20n nfin=48

* wire load
Choldb holdb vss {cwire}
Cpresetb presetb vss {cwire}
Cx x vss {cwire}
Cvr vr vss {cwire}
Crt rt vss {cwire}
Crts rts vss {cwire}
Cdx dx vss {cwire}
Cldx ldx vss {cwire}
Cldg ldg vss {cwire}
Cgw g vss {cwire}
Ccs cs vss {cwire}
Cr0 r0 vss {cwire}
Cr1 r1 vss {cwire}
Cr2 r2 vss {cwire}
Cr3 r3 vss {cwire}
Cr4 r4 vss {cwire}
Cr5 r5 vss {cwire}
Cr6 r6 vss {cwire}
Cr7 r7 vss {cwire}
Cr8 r8 vss {cwire}
Cr9 r9 vss {cwire}
Cr10 r10 vss {cwire}
Cr11 r11 vss {cwire}
Cr12 r12 vss {cwire}
Cr13 r13 vss {cwire}
Cr14 r14 vss {cwire}
Cr15 r15 vss {cwire}
Cr16 r16 vss {cwire}
Cr17 r17 vss {cwire}
Cr18 r18 vss {cwire}
Cr19 r19 vss {cwire}
Cr20 r20 vss {cwire}
Cr21 r21 vss {cwire}
Cr22 r22 vss {cwire}
Cr23 r23 vss {cwire}
Cr24 r24 vss {cwire}
Cr25 r25 vss {cwire}
Cr26 r26 vss {cwire}
Cr27 r27 vss {cwire}
Cr28 r28 vss {cwire}
Cr29 r29 vss {cwire}
Cr30 r30 vss {cwire}
Cr31 r31 vss {cwire}
Csbase_0 sbase_0 vss {cwire}
Csbase_1 sbase_1 vss {cwire}
Csbase_2 sbase_2 vss {cwire}
Csbase_3 sbase_3 vss {cwire}
Csbase_4 sbase_4 vss {cwire}
Csbase_5 sbase_5 vss {cwire}
Csbase_6 sbase_6 vss {cwire}
Csbase_7 sbase_7 vss {cwire}
Csbase_8 sbase_8 vss {cwire}
Csbase_9 sbase_9 vss {cwire}
Csbit0_0 sbit0_0 vss {cwire}
Csbit0_1 sbit0_1 vss {cwire}
Csbit1_0 sbit1_0 vss {cwire}
Csbit1_1 sbit1_1 vss {cwire}
Csbit1_2 sbit1_2 vss {cwire}
Csbit1_3 sbit1_3 vss {cwire}
Csbit2_0 sbit2_0 vss {cwire}
Csbit2_1 sbit2_1 vss {cwire}
Csbit2_2 sbit2_2 vss {cwire}
Csbit2_3 sbit2_3 vss {cwire}
Csbit3_0 sbit3_0 vss {cwire}
Csbit3_1 sbit3_1 vss {cwire}
Csbit3_2 sbit3_2 vss {cwire}
Csbit3_3 sbit3_3 vss {cwire}
Csbit3_4 sbit3_4 vss {cwire}
Csbit3_5 sbit3_5 vss {cwire}
Csbit3_6 sbit3_6 vss {cwire}
Csbit3_7 sbit3_7 vss {cwire}
Cb0 b0 vss {cwire}
Cb1 b1 vss {cwire}
Cb2 b2 vss {cwire}
Cb3 b3 vss {cwire}
Csd sd vss {cwire}
Csu su vss {cwire}
Cvbp vbp vss {cwire}
Cvbpz vbpz vss {cwire}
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
