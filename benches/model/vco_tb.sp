* Around the VCO: enable, band code, control level and tap loads; the bench places the VCO and calpath

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* enable through a kit-sized inverter
vstart start 0 pulse({vdd} 0 50p 30p 30p 1 2)
Nstn en start 0 0 nmos_rvt l=20n nfin=3
Nstp en start vdrv vdrv pmos_rvt l=20n nfin=3

* band code through source resistors
vb3 b3s 0 {b3*vdd}
vb2 b2s 0 {b2*vdd}
vb1 b1s 0 {b1*vdd}
vb0 b0s 0 {b0*vdd}
Rb3 b3s band3 10k
Rb2 b2s band2 10k
Rb1 b1s band1 10k
Rb0 b0s band0 10k
Rctrl vcs vctrl 100

* tap loads: ILFD injection gates and the calibration path
Ninjp injp vp 0 0 nmos_lvt l=20n nfin=2
Ninjn injn vn 0 0 nmos_lvt l=20n nfin=2
Rinjp kick injp 1k
Rinjn injn 0 1k
Rcalen vdrv calen 10k
Rcalsel vdrv calsel 10k
Ritap itap 0 10k
Ndivn divout divin 0 0 nmos_rvt l=20n nfin=3
Ndivp divout divin vdrv vdrv pmos_rvt l=20n nfin=3
Cdiv divout 0 1f

* The ring rests on a balanced operating point, so a step on the drain of one injection load
* kicks it through the overlap capacitance.
vkick kick 0 pulse(0 {vdd} 60p 20p 20p 100p 1 1)
