* Two-level cell for the instance-copy tests: a nested stage used twice and a shared leaf
.subckt leaf a b vdd vss
Nl1 b a vdd vdd pmos_lvt l=20n nfin=1 $ leaf pull-up
Nl2 b a vss vss nmos_lvt l=20n nfin=1
.ends leaf

.subckt top in out vdd vss
.param width=2
.subckt stage a b vdd vss
Ns1 b a vdd vdd pmos_lvt l=20n
+ nfin=2 $ continued line
Ns2 b a vss vss nmos_lvt l=20n nfin=2
Xleaf a b vdd vss leaf
.ends stage
X1 in mid vdd vss stage
X2 mid out vdd vss stage
Nt out in vss vss nmos_lvt l=20n nfin={width}
Cw mid vss 1f
.ends top
