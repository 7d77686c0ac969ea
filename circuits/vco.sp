* Rouqa VCO: three-stage starved differential ring with a 4-bit product-form band bank
.subckt vco vctrl band3 band2 band1 band0 en vp vn vdd vss

* tap loads, repeated on the two dummy stages
.param inj_nfin=2 rx_nfin=2

* bank ratio per code step and unit capacitance
* Each bit has its own step ratio, trimmed on the ss tuning table so that every code step is about
* 8.3%. The small bit loses part of its cell to the switch node parasitics, and the large bits
* gain because the swing grows as the ring slows.
.param ratio0=1.088 ratio1=1.0797 ratio2=1.0763 ratio3=1.0748 cunit=190f cfix=106f rbias=20k
.param g0={ratio0-1} g1={ratio1**2-1} g2={ratio2**4-1} g3={ratio3**8-1}

.subckt vco_stage ip in op on vs vdd vss
Nnp op ip vs vss nmos_lvt l=20n nfin=288 $ ring stays ahead of the footer so vs sits near 0.25 V
Npp op ip vdd vdd pmos_lvt l=20n nfin=384 $ weaker p fins, scaled to match pull-up
Nnn on in vs vss nmos_lvt l=20n nfin=288 $ as Nnp
Npn on in vdd vdd pmos_lvt l=20n nfin=384 $ as Npp
Nlnp op on vs vss nmos_lvt l=20n nfin=116 $ latch at 0.4 of the inverter keeps p and n apart without stalling
Nlpp op on vdd vdd pmos_lvt l=20n nfin=154 $ as Nlnp
Nlnn on op vs vss nmos_lvt l=20n nfin=116 $ as Nlnp
Nlpn on op vdd vdd pmos_lvt l=20n nfin=154 $ as Nlnp
Cfix op on {cfix/2*cscale}
Cwp op vss {cwire}
Cwn on vss {cwire}
.ends vco_stage

* The bank capacitance is cunit*(1+g3*b3)*(1+g2*b2)*(1+g1*b1)*(1+g0*b0), so every code step
* is the same ratio. Each product term is a cap pair joined through a chain of switches, one
* per bit of the term, and chains share their common switches as a tree.
.subckt vco_bank xp xn b3 b2 b1 b0 c3 c2 c1 c0 vss
* term capacitors
Cp3 xp p3 {cunit*g3*cscale}
Cn3 xn n3 {cunit*g3*cscale}
Cp2 xp p2 {cunit*g2*cscale}
Cn2 xn n2 {cunit*g2*cscale}
Cp1 xp p1 {cunit*g1*cscale}
Cn1 xn n1 {cunit*g1*cscale}
Cp0 xp p0 {cunit*g0*cscale}
Cn0 xn n0 {cunit*g0*cscale}
Cp32 xp p32 {cunit*g3*g2*cscale}
Cn32 xn n32 {cunit*g3*g2*cscale}
Cp31 xp p31 {cunit*g3*g1*cscale}
Cn31 xn n31 {cunit*g3*g1*cscale}
Cp30 xp p30 {cunit*g3*g0*cscale}
Cn30 xn n30 {cunit*g3*g0*cscale}
Cp21 xp p21 {cunit*g2*g1*cscale}
Cn21 xn n21 {cunit*g2*g1*cscale}
Cp20 xp p20 {cunit*g2*g0*cscale}
Cn20 xn n20 {cunit*g2*g0*cscale}
Cp10 xp p10 {cunit*g1*g0*cscale}
Cn10 xn n10 {cunit*g1*g0*cscale}
Cp321 xp p321 {cunit*g3*g2*g1*cscale}
Cn321 xn n321 {cunit*g3*g2*g1*cscale}
Cp320 xp p320 {cunit*g3*g2*g0*cscale}
Cn320 xn n320 {cunit*g3*g2*g0*cscale}
Cp310 xp p310 {cunit*g3*g1*g0*cscale}
Cn310 xn n310 {cunit*g3*g1*g0*cscale}
Cp210 xp p210 {cunit*g2*g1*g0*cscale}
Cn210 xn n210 {cunit*g2*g1*g0*cscale}
Cp3210 xp p3210 {cunit*g3*g2*g1*g0*cscale}
Cn3210 xn n3210 {cunit*g3*g2*g1*g0*cscale}

* switch tree, fins scaled to the capacitance behind each switch and its depth
Ns3 p3 b3 n3 vss nmos_lvt l=20n nfin=109 $ on-resistance times its load well under the stage delay
Ns2 p2 b2 n2 vss nmos_lvt l=20n nfin=35 $ as Ns3
Ns1 p1 b1 n1 vss nmos_lvt l=20n nfin=14 $ as Ns3
Ns0 p0 b0 n0 vss nmos_lvt l=20n nfin=6 $ as Ns3
Nsp32 p32 b2 p3 vss nmos_lvt l=20n nfin=56 $ as Ns3
Nsn32 n32 b2 n3 vss nmos_lvt l=20n nfin=56 $ as Ns3
Nsp31 p31 b1 p3 vss nmos_lvt l=20n nfin=22 $ as Ns3
Nsn31 n31 b1 n3 vss nmos_lvt l=20n nfin=22 $ as Ns3
Nsp30 p30 b0 p3 vss nmos_lvt l=20n nfin=10 $ as Ns3
Nsn30 n30 b0 n3 vss nmos_lvt l=20n nfin=10 $ as Ns3
Nsp21 p21 b1 p2 vss nmos_lvt l=20n nfin=10 $ as Ns3
Nsn21 n21 b1 n2 vss nmos_lvt l=20n nfin=10 $ as Ns3
Nsp20 p20 b0 p2 vss nmos_lvt l=20n nfin=4 $ as Ns3
Nsn20 n20 b0 n2 vss nmos_lvt l=20n nfin=4 $ as Ns3
Nsp10 p10 b0 p1 vss nmos_lvt l=20n nfin=2 $ as Ns3
Nsn10 n10 b0 n1 vss nmos_lvt l=20n nfin=2 $ as Ns3
Nsp321 p321 b1 p32 vss nmos_lvt l=20n nfin=12 $ as Ns3
Nsn321 n321 b1 n32 vss nmos_lvt l=20n nfin=12 $ as Ns3
Nsp320 p320 b0 p32 vss nmos_lvt l=20n nfin=5 $ as Ns3
Nsn320 n320 b0 n32 vss nmos_lvt l=20n nfin=5 $ as Ns3
Nsp310 p310 b0 p31 vss nmos_lvt l=20n nfin=2 $ as Ns3
Nsn310 n310 b0 n31 vss nmos_lvt l=20n nfin=2 $ as Ns3
Nsp210 p210 b0 p21 vss nmos_lvt l=20n nfin=1 $ as Ns3
Nsn210 n210 b0 n21 vss nmos_lvt l=20n nfin=1 $ as Ns3
Nsp3210 p3210 b0 p321 vss nmos_lvt l=20n nfin=1 $ as Ns3
Nsn3210 n3210 b0 n321 vss nmos_lvt l=20n nfin=1 $ as Ns3

* node bias
* Every switch node is biased through a resistor from the complement of its own bit, so an off
* node rests near vdd and its switch stays off when the ring's common mode falls at start-up.
* The resistor grows tenfold with depth in the tree. When a parent switch is off and a child's
* bit is on, the connected group then still sits near vdd instead of near vss, where the ring
* swing pulled it below ground and leaked the parent's cells into the band.
Rp3 p3 c3 {rbias*rscale}
Rn3 n3 c3 {rbias*rscale}
Rp2 p2 c2 {rbias*rscale}
Rn2 n2 c2 {rbias*rscale}
Rp1 p1 c1 {rbias*rscale}
Rn1 n1 c1 {rbias*rscale}
Rp0 p0 c0 {rbias*rscale}
Rn0 n0 c0 {rbias*rscale}
Rp32 p32 c2 {rbias*10*rscale}
Rn32 n32 c2 {rbias*10*rscale}
Rp31 p31 c1 {rbias*10*rscale}
Rn31 n31 c1 {rbias*10*rscale}
Rp30 p30 c0 {rbias*10*rscale}
Rn30 n30 c0 {rbias*10*rscale}
Rp21 p21 c1 {rbias*10*rscale}
Rn21 n21 c1 {rbias*10*rscale}
Rp20 p20 c0 {rbias*10*rscale}
Rn20 n20 c0 {rbias*10*rscale}
Rp10 p10 c0 {rbias*10*rscale}
Rn10 n10 c0 {rbias*10*rscale}
Rp321 p321 c1 {rbias*100*rscale}
Rn321 n321 c1 {rbias*100*rscale}
Rp320 p320 c0 {rbias*100*rscale}
Rn320 n320 c0 {rbias*100*rscale}
Rp310 p310 c0 {rbias*100*rscale}
Rn310 n310 c0 {rbias*100*rscale}
Rp210 p210 c0 {rbias*100*rscale}
Rn210 n210 c0 {rbias*100*rscale}
Rp3210 p3210 c0 {rbias*1000*rscale}
Rn3210 n3210 c0 {rbias*1000*rscale}

* wire load
Cwp3 p3 vss {cwire}
Cwn3 n3 vss {cwire}
Cwp2 p2 vss {cwire}
Cwn2 n2 vss {cwire}
Cwp1 p1 vss {cwire}
Cwn1 n1 vss {cwire}
Cwp0 p0 vss {cwire}
Cwn0 n0 vss {cwire}
Cwp32 p32 vss {cwire}
Cwn32 n32 vss {cwire}
Cwp31 p31 vss {cwire}
Cwn31 n31 vss {cwire}
Cwp30 p30 vss {cwire}
Cwn30 n30 vss {cwire}
Cwp21 p21 vss {cwire}
Cwn21 n21 vss {cwire}
Cwp20 p20 vss {cwire}
Cwn20 n20 vss {cwire}
Cwp10 p10 vss {cwire}
Cwn10 n10 vss {cwire}
Cwp321 p321 vss {cwire}
Cwn321 n321 vss {cwire}
Cwp320 p320 vss {cwire}
Cwn320 n320 vss {cwire}
Cwp310 p310 vss {cwire}
Cwn310 n310 vss {cwire}
Cwp210 p210 vss {cwire}
Cwn210 n210 vss {cwire}
Cwp3210 p3210 vss {cwire}
Cwn3210 n3210 vss {cwire}
.ends vco_bank

* ring
X1 vp vn ap an vs vdd vss vco_stage
X2 ap an bp bn vs vdd vss vco_stage
X3 bp bn vp vn vs vdd vss vco_stage

* band bank
XB1 ap an band3 band2 band1 band0 band3_bar band2_bar band1_bar band0_bar vss vco_bank
XB2 bp bn band3 band2 band1 band0 band3_bar band2_bar band1_bar band0_bar vss vco_bank
XB3 vp vn band3 band2 band1 band0 band3_bar band2_bar band1_bar band0_bar vss vco_bank

* bit complements for the bank bias
Nbar3n band3_bar band3 vss vss nmos_lvt l=20n nfin=1 $ static, drives only bias resistors
Nbar3p band3_bar band3 vdd vdd pmos_lvt l=20n nfin=1 $ as Nbar3n
Nbar2n band2_bar band2 vss vss nmos_lvt l=20n nfin=1 $ as Nbar3n
Nbar2p band2_bar band2 vdd vdd pmos_lvt l=20n nfin=1 $ as Nbar3n
Nbar1n band1_bar band1 vss vss nmos_lvt l=20n nfin=1 $ as Nbar3n
Nbar1p band1_bar band1 vdd vdd pmos_lvt l=20n nfin=1 $ as Nbar3n
Nbar0n band0_bar band0 vss vss nmos_lvt l=20n nfin=1 $ as Nbar3n
Nbar0p band0_bar band0 vdd vdd pmos_lvt l=20n nfin=1 $ as Nbar3n

* dummy loads on stages 1 and 2
* A device with drain and source on one node made the operating point singular in some bands,
* so the receiver dummies are whole inverters and the injection dummies drain into resistors.
Ndia1 injap ap vss vss nmos_lvt l=20n nfin={inj_nfin} $ injection gate of the ILFD
Ndia2 injan an vss vss nmos_lvt l=20n nfin={inj_nfin} $ as Ndia1
Ndib1 injbp bp vss vss nmos_lvt l=20n nfin={inj_nfin} $ as Ndia1
Ndib2 injbn bn vss vss nmos_lvt l=20n nfin={inj_nfin} $ as Ndia1
Rinjap injap vss {1k*rscale}
Rinjan injan vss {1k*rscale}
Rinjbp injbp vss {1k*rscale}
Rinjbn injbn vss {1k*rscale}
Nrna1 rxap ap vss vss nmos_lvt l=20n nfin={rx_nfin} $ calibration receiver input
Nrpa1 rxap ap vdd vdd pmos_lvt l=20n nfin={rx_nfin} $ as Nrna1
Nrna2 rxan an vss vss nmos_lvt l=20n nfin={rx_nfin} $ as Nrna1
Nrpa2 rxan an vdd vdd pmos_lvt l=20n nfin={rx_nfin} $ as Nrna1
Nrnb1 rxbp bp vss vss nmos_lvt l=20n nfin={rx_nfin} $ as Nrna1
Nrpb1 rxbp bp vdd vdd pmos_lvt l=20n nfin={rx_nfin} $ as Nrna1
Nrnb2 rxbn bn vss vss nmos_lvt l=20n nfin={rx_nfin} $ as Nrna1
Nrpb2 rxbn bn vdd vdd pmos_lvt l=20n nfin={rx_nfin} $ as Nrna1

* footer
* The ring current is the footer resistor's plus Nctl and Nctr minus Nptl. Nptl carries the slope at
* low vctrl, Nctl at mid-range and the rvt Nctr at the top, where Nctl falls into triode.
* The footer is a resistor because it carries no threshold offset. The ring's own nmos set vs across
* it and weaken as they warm, so vs and the current rise with temperature and hold the frequency.
Rfoot vs vf {39.5*rscale}
Nctl vs vctrl vf vss nmos_lvt l=40n nfin=78 $ fine path, middle of the control range
Nctr vs vctrl vf vss nmos_rvt l=40n nfin=47 $ fine path, top of the range, higher threshold
Nptl vs vctrl vdd vdd pmos_lvt l=40n nfin=93 $ fine path, low end, subtracts from the ring
Nen vf en vss vss nmos_lvt l=20n nfin=1000 $ enable, under 30 mV drop at full current
Cdec vs vss {0.5p*cscale}

* wire load
Cwvs vs vss {cwire}
Cwvf vf vss {cwire}
Cwrxap rxap vss {cwire}
Cwinjap injap vss {cwire}
Cwinjan injan vss {cwire}
Cwinjbp injbp vss {cwire}
Cwinjbn injbn vss {cwire}
Cwrxan rxan vss {cwire}
Cwrxbp rxbp vss {cwire}
Cwrxbn rxbn vss {cwire}
Cwb3 band3_bar vss {cwire}
Cwb2 band2_bar vss {cwire}
Cwb1 band1_bar vss {cwire}
Cwb0 band0_bar vss {cwire}
.ends vco
