* bias: vdd/2 across a resistor for the reference currents, class-AB vmid buffer

.subckt bias en ibcp ibdiv vmid vdd vss

* enable
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nenn enb en vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* half-supply reference
Ndivsw dtop enb vdd vdd pmos_lvt l=20n nfin=2 $ under 1 mV drop at 0.9 uA
Rdiv1 dtop vhalf {400k*rscale}
Rdiv2 vhalf vss {400k*rscale}

* amplifier holding the reference drain at vdd/2
* Its tail is biased from vhalf, so the loop has no zero-current state and starts unaided.
Nin1 ld vdrain tail vss nmos_slvt l=20n nfin=2 $ low Vt for headroom above the tail
Nin2 vg vhalf tail vss nmos_slvt l=20n nfin=2 $ low Vt for headroom above the tail
Nld1 ld ld vdd vdd pmos_lvt l=40n nfin=1 $ long for gain
Nld2 vg ld vdd vdd pmos_lvt l=40n nfin=1 $ long for gain
Ntail tail vhalf vss vss nmos_lvt l=40n nfin=2 $ a few uA from vhalf
Ccomp vg vss {0.5p*cscale}

* V/R reference, I = vdd/(2 Rref)
Rref vdd vdrain {70k*rscale}
Nref vdrain vg vss vss nmos_lvt l=40n nfin=2 $ 5 uA, 2.5 uA per fin
Nvgoff vg enb vss vss nmos_lvt l=20n nfin=1 $ holds the mirror off

* output mirrors at the reference density
Ncp ibcp vg vss vss nmos_lvt l=40n nfin=3 $ 7.5 uA into the pump diode
Ndiv ibdiv vg vss vss nmos_lvt l=40n nfin=8 $ 20 uA into the ILFD diode

* vmid buffer, a diode string biasing two followers
Nstrsw stop enb vdd vdd pmos_lvt l=20n nfin=1 $ string switch, 5 uA
Rstr1 stop vbn {20k*rscale}
Nstrn vbn vbn vmidb vss nmos_slvt l=20n nfin=2 $ matches the pull-up follower
Nstrp vbp vbp vmidb vdd pmos_slvt l=20n nfin=2 $ matches the pull-down follower
Rstr2 vbp vss {20k*rscale}
Nvbnoff vbn enb vss vss nmos_lvt l=20n nfin=1 $ holds the pull-up off
Nfoln vdd vbn vmid vss nmos_slvt l=20n nfin=48 $ 24x the string, charges C1 in the preset
Nfolp vss vbp vmid vdd pmos_slvt l=20n nfin=48 $ 24x the string, discharges C1 in the preset
Nvmidoff vmid enb vss vss nmos_lvt l=20n nfin=1 $ parks vmid at vss when off

* wire load
Cenb enb vss {cwire}
Cdtop dtop vss {cwire}
Cvhalf vhalf vss {cwire}
Cld ld vss {cwire}
Cvg vg vss {cwire}
Ctail tail vss {cwire}
Cvdrain vdrain vss {cwire}
Cstop stop vss {cwire}
Cvbn vbn vss {cwire}
Cvmidb vmidb vss {cwire}
Cvbp vbp vss {cwire}

.ends bias
