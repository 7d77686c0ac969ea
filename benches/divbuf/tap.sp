* Rouqa VCO tap with its loop-top loads, counted and recorded for the divider-and-buffer bench
* run.py writes the included files for each run
.include header.sp
.include cells.sp
.include setup.sp

.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k+1))}

* supplies and static controls through source resistors
Vdd vdd 0 {vdd}
Ven_vco_src en_vco_src 0 {vdd}
Ren_vco en_vco_src en_vco 10k
Vlow low 0 0
Rcal_sel low cal_sel 10k
Rcal_en low cal_en 10k
Ri_tap low i_tap 10k
Rdac low dac 10k
Vband3 band3_src 0 {vdd*bit(band, 3)}
Vband2 band2_src 0 {vdd*bit(band, 2)}
Vband1 band1_src 0 {vdd*bit(band, 1)}
Vband0 band0_src 0 {vdd*bit(band, 0)}
Rband3 band3_src band3 10k
Rband2 band2_src band2 10k
Rband1 band1_src band1 10k
Rband0 band0_src band0 10k
Vvctrl vctrl_src 0 {vctrl}
Rvctrl vctrl_src vctrl 100

Xvco vctrl band3 band2 band1 band0 en_vco vp vn vdd 0 vco_x

* tap loads: the divider's injectors (divider off, code 0) and the calibration path in run mode
Xilfd vp vn dac dac dac dac dac dac dac ibdiv ip in qp qn vdd 0 ilfd_x
Xcal vp vn i_tap cal_sel cal_en div_in vdd 0 calpath_x
C_div_clock div_in 0 {1.5f*cscale} $ divider clock input, about 36 fins of gate
C_vp vp 0 {cwire}
C_vn vn 0 {cwire}
C_ibdiv ibdiv 0 {cwire*wire_div}
C_div_in div_in 0 {cwire}

* start-up kick
* An .ic on the ring made the operating point singular at ff, so equal devices on vp and vn stay
* off and the one on vp is pulsed once.
Vkick kick_src 0 pulse(0 {vdd} 20p 10p 10p 40p 1)
Rkick kick_src kick 1k
Rkick_off kick_off 0 1k
Nkick_vp vp kick 0 0 nmos_lvt l=20n nfin=8
Nkick_vn vn kick_off 0 0 nmos_lvt l=20n nfin=8

* The calibration path's dynamic nodes have no DC path while it is off, so every node carries a
* shunt, as in the loop testbench.
.options method=trap rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
run
meas tran tap_first when v(vp)=v(vn) rise=1 td=$&t_count
meas tran tap_last when v(vp)=v(vn) rise=5 td=$&t_count
wrdata tap.txt v(vp) v(vn)
.endc
.end
