* divider: TSPC Johnson counter, div_in / (6 + msel), synchronous restart on rst

.subckt divider div_in msel1 msel0 rst fb vdd vss

* flop 0 first stage, with the feedback gate built in
* x0 falls while the next state of flop 0 must be low: rst, or z2 unless msel1,
* or z3b when msel1 or msel0.
* rst clears the counter by shifting zeros in, so it must stay high for at least four
* div_in cycles with the clock running. fb then rises on the second div_in rising edge
* after rst falls, or on the third when rst falls less than about 25 ps before an edge.
Nr0p r0 rst vdd vdd pmos_lvt l=20n nfin=3 $ four-stack, one fin up
Nz2p r1 z2 r0 vdd pmos_lvt l=20n nfin=3 $ four-stack, one fin up
Nm1bp r1 m1b r0 vdd pmos_lvt l=20n nfin=1 $ static, any size
Nz3p r2 z3b r1 vdd pmos_lvt l=20n nfin=3 $ four-stack, one fin up
Nm1p r3 msel1 r1 vdd pmos_lvt l=20n nfin=1 $ static, any size
Nm0p r2 msel0 r3 vdd pmos_lvt l=20n nfin=1 $ static, any size
Nc0p x0 div_in r2 vdd pmos_lvt l=20n nfin=3 $ four-stack, one fin up
Nr0n x0 rst vss vss nmos_lvt l=20n nfin=1 $ restart only, not timed
Nz2n x0 z2 f0 vss nmos_lvt l=20n nfin=2 $ two-stack at speed
Nm1bn f0 m1b vss vss nmos_lvt l=20n nfin=2 $ static foot of the z2 branch
Nz3n x0 z3b f1 vss nmos_lvt l=20n nfin=2 $ two-stack at speed
Nm1n f1 msel1 vss vss nmos_lvt l=20n nfin=2 $ static foot of the z3b branch
Nm0n f1 msel0 vss vss nmos_lvt l=20n nfin=2 $ static foot of the z3b branch

* flop 0 rest, z0 = next state
Nc0q y0 div_in vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Nx0n y0 x0 g0 vss nmos_lvt l=20n nfin=2 $ evaluate, two-stack
Nc0n g0 div_in vss vss nmos_lvt l=20n nfin=2 $ evaluate foot
Ny0p z0 y0 vdd vdd pmos_lvt l=20n nfin=2 $ output pull-up
Nc0m z0 div_in h0 vss nmos_lvt l=20n nfin=2 $ output latch
Ny0n h0 y0 vss vss nmos_lvt l=20n nfin=2 $ output pull-down

* flop 1, z1 = not z0 one cycle later
Nd1p a1 z0 vdd vdd pmos_lvt l=20n nfin=2 $ minimum at speed
Nc1p x1 div_in a1 vdd pmos_lvt l=20n nfin=2 $ minimum at speed
Nd1n x1 z0 vss vss nmos_lvt l=20n nfin=2 $ minimum at speed
Nc1q y1 div_in vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Nx1n y1 x1 g1 vss nmos_lvt l=20n nfin=2 $ evaluate, two-stack
Nc1n g1 div_in vss vss nmos_lvt l=20n nfin=2 $ evaluate foot
Ny1p z1 y1 vdd vdd pmos_lvt l=20n nfin=2 $ output pull-up
Nc1m z1 div_in h1 vss nmos_lvt l=20n nfin=2 $ output latch
Ny1n h1 y1 vss vss nmos_lvt l=20n nfin=2 $ output pull-down

* flop 2
Nd2p a2 z1 vdd vdd pmos_lvt l=20n nfin=2 $ minimum at speed
Nc2p x2 div_in a2 vdd pmos_lvt l=20n nfin=2 $ minimum at speed
Nd2n x2 z1 vss vss nmos_lvt l=20n nfin=2 $ minimum at speed
Nc2q y2 div_in vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Nx2n y2 x2 g2 vss nmos_lvt l=20n nfin=2 $ evaluate, two-stack
Nc2n g2 div_in vss vss nmos_lvt l=20n nfin=2 $ evaluate foot
Ny2p z2 y2 vdd vdd pmos_lvt l=20n nfin=2 $ output pull-up
Nc2m z2 div_in h2 vss nmos_lvt l=20n nfin=2 $ output latch
Ny2n h2 y2 vss vss nmos_lvt l=20n nfin=2 $ output pull-down

* flop 3
Nd3p a3 z2 vdd vdd pmos_lvt l=20n nfin=2 $ minimum at speed
Nc3p x3 div_in a3 vdd pmos_lvt l=20n nfin=2 $ minimum at speed
Nd3n x3 z2 vss vss nmos_lvt l=20n nfin=2 $ minimum at speed
Nc3q y3 div_in vdd vdd pmos_lvt l=20n nfin=2 $ precharge
Nx3n y3 x3 g3 vss nmos_lvt l=20n nfin=2 $ evaluate, two-stack
Nc3n g3 div_in vss vss nmos_lvt l=20n nfin=2 $ evaluate foot
Ny3p z3 y3 vdd vdd pmos_lvt l=20n nfin=2 $ output pull-up
Nc3m z3 div_in h3 vss nmos_lvt l=20n nfin=2 $ output latch
Ny3n h3 y3 vss vss nmos_lvt l=20n nfin=2 $ output pull-down

* feedback and mode inverters
Nz3bp z3b z3 vdd vdd pmos_lvt l=20n nfin=2 $ drives two gates
Nz3bn z3b z3 vss vss nmos_lvt l=20n nfin=2 $ drives two gates
Nm1ip m1b msel1 vdd vdd pmos_lvt l=20n nfin=1 $ static
Nm1in m1b msel1 vss vss nmos_lvt l=20n nfin=1 $ static

* fb driver
Nfbp fb z1 vdd vdd pmos_lvt l=20n nfin=2 $ drives the PFD input
Nfbn fb z1 vss vss nmos_lvt l=20n nfin=2 $ drives the PFD input

* wire load
Cr0 r0 vss {cwire}
Cr1 r1 vss {cwire}
Cr2 r2 vss {cwire}
Cr3 r3 vss {cwire}
Cf0 f0 vss {cwire}
Cf1 f1 vss {cwire}
Cx0 x0 vss {cwire}
Cy0 y0 vss {cwire}
Cg0 g0 vss {cwire}
Ch0 h0 vss {cwire}
Cz0 z0 vss {cwire}
Ca1 a1 vss {cwire}
Cx1 x1 vss {cwire}
Cy1 y1 vss {cwire}
Cg1 g1 vss {cwire}
Ch1 h1 vss {cwire}
Cz1 z1 vss {cwire}
Ca2 a2 vss {cwire}
Cx2 x2 vss {cwire}
Cy2 y2 vss {cwire}
Cg2 g2 vss {cwire}
Ch2 h2 vss {cwire}
Cz2 z2 vss {cwire}
Ca3 a3 vss {cwire}
Cx3 x3 vss {cwire}
Cy3 y3 vss {cwire}
Cg3 g3 vss {cwire}
Ch3 h3 vss {cwire}
Cz3 z3 vss {cwire}
Cz3b z3b vss {cwire}
Cm1b m1b vss {cwire}
Cfb fb vss {cwire}

.ends divider
