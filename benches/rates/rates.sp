* Rouqa rates: VCO, ILFD, buffers, calibration path and divider at one rate, vctrl held
* run.py writes the included files for each run
.include header.sp
.include cells.sp
.include setup.sp

.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k+1))}

* supplies and static controls through source resistors
Vdd vdd 0 {vdd}
Von on 0 {vdd}
Voff off 0 0
Ren_bias on en_bias 10k
Ren_vco on en_vco 10k
Ren_ilfd on en_ilfd 10k
Rcal_sel off cal_sel 10k
Rcal_en off cal_en 10k
Vband3 band3_src 0 {vdd*bit(band, 3)}
Vband2 band2_src 0 {vdd*bit(band, 2)}
Vband1 band1_src 0 {vdd*bit(band, 1)}
Vband0 band0_src 0 {vdd*bit(band, 0)}
Rband3 band3_src band3 10k
Rband2 band2_src band2 10k
Rband1 band1_src band1 10k
Rband0 band0_src band0 10k
Vdac5 dac5_src 0 {vdd*bit(code, 5)}
Vdac4 dac4_src 0 {vdd*bit(code, 4)}
Vdac3 dac3_src 0 {vdd*bit(code, 3)}
Vdac2 dac2_src 0 {vdd*bit(code, 2)}
Vdac1 dac1_src 0 {vdd*bit(code, 1)}
Vdac0 dac0_src 0 {vdd*bit(code, 0)}
Rdac5 dac5_src dac5 10k
Rdac4 dac4_src dac4 10k
Rdac3 dac3_src dac3 10k
Rdac2 dac2_src dac2 10k
Rdac1 dac1_src dac1 10k
Rdac0 dac0_src dac0 10k
Vmsel1 msel1_src 0 {vdd*bit(msel, 1)}
Vmsel0 msel0_src 0 {vdd*bit(msel, 0)}
Rmsel1 msel1_src msel1 10k
Rmsel0 msel0_src msel0 10k
Vvctrl vctrl_src 0 {vctrl}
Rvctrl vctrl_src vctrl 100

* divider restart, released once the rings and buffers have settled
Vrst rst_src 0 pwl(0 {vdd} {t_restart} {vdd} {t_restart+30p} 0)
Rrst rst_src rst 1k

* the chain, wired as in the loop top
Xbias en_bias ibcp ibdiv vmid vdd 0 bias
Xvco vctrl band3 band2 band1 band0 en_vco vp vn vdd 0 vco
Xilfd vp vn dac5 dac4 dac3 dac2 dac1 dac0 en_ilfd ibdiv ip in qp qn vdd 0 ilfd
Xbuf_i ip in clk_i vdd 0 outbuf
Xbuf_ib in ip clk_ib vdd 0 outbuf
Xbuf_q qp qn clk_q vdd 0 outbuf
Xbuf_qb qn qp clk_qb vdd 0 outbuf
Xbuf_tap ip in i_tap vdd 0 outbuf
Xbuf_dummy qp qn q_dummy vdd 0 outbuf_dummy
C_dummy q_dummy 0 {0.25f*cscale}
Xcal vp vn i_tap cal_sel cal_en div_in vdd 0 calpath
Xdivider div_in msel1 msel0 rst fb vdd 0 divider

* loads
Nibcp ibcp ibcp vdd vdd pmos_lvt l=40n nfin=5 $ the pump's reference diode
Cload_i clk_i 0 20f
Cload_ib clk_ib 0 20f
Cload_q clk_q 0 20f
Cload_qb clk_qb 0 20f
C_fb fb 0 {0.5f*cscale} $ PFD fb input and the controller's fb counter clock

* loop-top wire
C_vmid vmid 0 {cwire}
C_ibcp ibcp 0 {cwire}
C_ibdiv ibdiv 0 {cwire*wire_div}
C_vp vp 0 {cwire}
C_vn vn 0 {cwire}
C_ip ip 0 {cwire*wire_div}
C_in in 0 {cwire*wire_div}
C_qp qp 0 {cwire*wire_div}
C_qn qn 0 {cwire*wire_div}
C_i_tap i_tap 0 {cwire}
C_div_in div_in 0 {cwire}

* start-up kicks
* Both rings rest at a balanced operating point. One device on each ring node keeps the loads
* equal, and only the one on vp and the one on ip are pulsed.
Vkick kick_src 0 pulse(0 {vdd} 20p 10p 10p 40p 1)
Rkick kick_src kick 1k
Rkick_off kick_off 0 1k
Nkick_vp vp kick 0 0 nmos_lvt l=20n nfin=8
Nkick_vn vn kick_off 0 0 nmos_lvt l=20n nfin=8
Nkick_ip ip kick 0 0 nmos_lvt l=20n nfin=1
Nkick_in in kick_off 0 0 nmos_lvt l=20n nfin=1
Nkick_qp qp kick_off 0 0 nmos_lvt l=20n nfin=1
Nkick_qn qn kick_off 0 0 nmos_lvt l=20n nfin=1

* The calibration path's and the divider's dynamic nodes have no DC path, so every node
* carries a shunt.
.options method=trap rshunt=1e10

.control
set num_threads=1
option numdgt=7
run

* rising edges after the divider restart: fb, the VCO (vp over vn), clk_i and clk_q
foreach k 1 2 3
  meas tran fb{$k} when v(fb)=$&half rise=$k td=$&t_restart
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  meas tran vco{$k} when v(vp)=v(vn) rise=$k td=$&t_restart
end
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  meas tran i_rise{$k} when v(clk_i)=$&half rise=$k td=$&t_restart
  meas tran q_rise{$k} when v(clk_q)=$&half rise=$k td=$&t_restart
end
.endc
.end
