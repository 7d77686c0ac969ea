* AC-coupled three-stage chain for the input-load tests
.subckt chain inp out vdd vss
Cc inp a 20f
Rb a b 50k
N1p b a vdd vdd pmos_slvt l=20n nfin=8
N1n b a vss vss nmos_slvt l=20n nfin=8
N2p c b vdd vdd pmos_slvt l=20n nfin=9
N2n c b vss vss nmos_slvt l=20n nfin=8
N3p out c vdd vdd pmos_slvt l=20n nfin=20
N3n out c vss vss nmos_slvt l=20n nfin=16
Cw_a a vss 0.15f
Cw_c c vss 0.15f
Cw_out out vss 0.15f
Cdec vdd vss 1f
.ends chain
