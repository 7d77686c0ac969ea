* Rouqa rates: VCO with its loop-top loads, counted at two control levels in one band
* run.py writes the included files for each run
.include header.sp
.include cells.sp
.include setup.sp

.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k+1))}

* supplies and static controls through source resistors, as in the band search
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
Ren_vco on en_vco 10k
Rcal_sel on cal_sel 10k
Rcal_en on cal_en 10k
Ri_tap off i_tap 10k
Rdac off dac 10k
Vband3 band3_src 0 {vdd*bit(band, 3)}
Vband2 band2_src 0 {vdd*bit(band, 2)}
Vband1 band1_src 0 {vdd*bit(band, 1)}
Vband0 band0_src 0 {vdd*bit(band, 0)}
Rband3 band3_src band3 10k
Rband2 band2_src band2 10k
Rband1 band1_src band1 10k
Rband0 band0_src band0 10k
Vvctrl vctrl_src 0 pwl(0 {vctrl_a} {t_step} {vctrl_a} {t_step+20p} {vctrl_b})
Rvctrl vctrl_src vctrl 100

Xvco vctrl band3 band2 band1 band0 en_vco vp vn vdd 0 vco

* tap loads: the injectors of the ILFD, which is off with its ring at ground, and the calibration
* divide-by-2 into the divider clock
Xilfd vp vn dac dac dac dac dac dac dac ibdiv 0 0 0 0 vdd 0 ilfd_load
Xcal vp vn i_tap cal_sel cal_en div_in vdd 0 calpath
C_div_clock div_in 0 {1.5f*cscale} $ divider clock input, about 36 fins of gate
C_ibdiv ibdiv 0 {cwire*wire_div}
C_vp vp 0 {cwire}
C_vn vn 0 {cwire}
C_div_in div_in 0 {cwire}

* start-up kick, one equal device on each of vp and vn and only the one on vp pulsed
Vkick kick_src 0 pulse(0 {vdd} 20p 10p 10p 40p 1)
Rkick kick_src kick 1k
Rkick_off kick_off 0 1k
Nkick_vp vp kick 0 0 nmos_lvt l=20n nfin=8
Nkick_vn vn kick_off 0 0 nmos_lvt l=20n nfin=8

* The calibration path's dynamic nodes have no DC path while it starts, so every node carries a shunt.
.options method=trap rshunt=1e10

.control
set num_threads=1
option numdgt=7
run

* five rising crossings of vp over vn after each count start
foreach k 1 2 3 4 5
  meas tran a{$k} when v(vp)=v(vn) rise=$k td=$&t_a
  meas tran b{$k} when v(vp)=v(vn) rise=$k td=$&t_b
end
.endc
.end
