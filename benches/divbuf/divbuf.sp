* Rouqa divider and output buffers at 3.2 GHz, one mismatch sample
* run.py writes the included files for each run
.include header.sp
.include cells.sp
.include setup.sp

* tail code, code_a until t_code, then code_b
.func bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k+1))}
.func before(k) {vdd*bit(code_a, k)}
.func after(k) {vdd*bit(code_b, k)}

* supplies and static controls through source resistors
Vdd vdd 0 {vdd}
Ven_bias_src en_bias_src 0 {vdd}
Ren_bias en_bias_src en_bias 10k
Ven_ilfd_src en_ilfd_src 0 {vdd}
Ren_ilfd en_ilfd_src en_ilfd 10k
Vcal_sel_src cal_sel_src 0 0
Rcal_sel cal_sel_src cal_sel 10k
Vcal_en_src cal_en_src 0 0
Rcal_en cal_en_src cal_en 10k
Vdac5 dac5_src 0 pwl(0 {before(5)} {t_code} {before(5)} {t_code+30p} {after(5)})
Vdac4 dac4_src 0 pwl(0 {before(4)} {t_code} {before(4)} {t_code+30p} {after(4)})
Vdac3 dac3_src 0 pwl(0 {before(3)} {t_code} {before(3)} {t_code+30p} {after(3)})
Vdac2 dac2_src 0 pwl(0 {before(2)} {t_code} {before(2)} {t_code+30p} {after(2)})
Vdac1 dac1_src 0 pwl(0 {before(1)} {t_code} {before(1)} {t_code+30p} {after(1)})
Vdac0 dac0_src 0 pwl(0 {before(0)} {t_code} {before(0)} {t_code+30p} {after(0)})
Rdac5 dac5_src dac5 10k
Rdac4 dac4_src dac4 10k
Rdac3 dac3_src dac3 10k
Rdac2 dac2_src dac2 10k
Rdac1 dac1_src dac1 10k
Rdac0 dac0_src dac0 10k

* VCO tap: the recorded tap waveform through the tap's source resistance, or the VCO cell itself
.include drive.sp

* bias, divider and buffers, wired as in the loop top
Xbias en_bias ibcp ibdiv vmid vdd 0 bias_x
Xilfd vp vn dac5 dac4 dac3 dac2 dac1 dac0 en_ilfd ibdiv ip in qp qn vdd 0 ilfd_x
Xbuf_i ip in clk_i vdd 0 outbuf_i
Xbuf_ib in ip clk_ib vdd 0 outbuf_ib
Xbuf_q qp qn clk_q vdd 0 outbuf_q
Xbuf_qb qn qp clk_qb vdd 0 outbuf_qb
Xbuf_tap ip in i_tap vdd 0 outbuf_tap
Xbuf_dummy qp qn q_dummy vdd 0 outbuf_dummy
Xcal vp vn i_tap cal_sel cal_en div_in vdd 0 calpath_x

* loads
Nibcp ibcp ibcp vdd vdd pmos_lvt l=40n nfin=5 delvtrand={dvt_nibcp} $ the pump's reference diode
C_div_clock div_in 0 {1.5f*cscale} $ divider clock input, about 36 fins of gate
C_dummy q_dummy 0 {0.25f*cscale}
Cload_i clk_i 0 20f
Cload_ib clk_ib 0 20f
Cload_q clk_q 0 20f
Cload_qb clk_qb 0 20f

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

* start-up kick
* The ring rests at a balanced operating point that the injection does not disturb. One equal
* device on each output keeps the loads matched, and only the one on ip is pulsed.
Vkick kick_src 0 pulse(0 {vdd} 20p 10p 10p 40p 1)
Rkick kick_src kick 1k
Rkick_off kick_off 0 1k
Nkick_ip ip kick 0 0 nmos_lvt l=20n nfin=1 delvtrand={dvt_nkick_ip}
Nkick_in in kick_off 0 0 nmos_lvt l=20n nfin=1 delvtrand={dvt_nkick_in}
Nkick_qp qp kick_off 0 0 nmos_lvt l=20n nfin=1 delvtrand={dvt_nkick_qp}
Nkick_qn qn kick_off 0 0 nmos_lvt l=20n nfin=1 delvtrand={dvt_nkick_qn}

* The calibration path's dynamic nodes have no DC path while it is off, so every node carries a
* shunt, as in the loop testbench. A plain Newton start of the operating point always failed.
.options method=trap rshunt=1e10 noopiter

.control
set num_threads=1
option numdgt=7
run

* tap and divider edges in the lock window
meas tran inj_first when v(vp)=v(vn) rise=1 td=$&t_lock
meas tran inj_last when v(vp)=v(vn) rise=5 td=$&t_lock
foreach k 1 2 3 4 5
  meas tran lock{$k} when v(ip)=v(in) rise=$k td=$&t_lock
end

* buffered outputs at vdd/2, nine rising edges of window a at code_a and of window b at code_b
foreach out i ib q qb
  foreach edge rise fall
    foreach k 1 2 3 4 5 6 7 8 9
      meas tran a_{$out}_{$edge}{$k} when v(clk_{$out})=$&half $edge=$k td=$&t_a
      meas tran b_{$out}_{$edge}{$k} when v(clk_{$out})=$&half $edge=$k td=$&t_b
    end
  end
end

* VCO periods across each window, for a drive whose rate is not set by the bench
meas tran inj_a_first when v(vp)=v(vn) rise=1 td=$&t_a
meas tran inj_a_last when v(vp)=v(vn) rise=17 td=$&t_a
meas tran inj_b_first when v(vp)=v(vn) rise=1 td=$&t_b
meas tran inj_b_last when v(vp)=v(vn) rise=17 td=$&t_b

* tail code the divider sees in each window
foreach k 0 1 2 3 4 5
  meas tran a_dac{$k} find v(dac{$k}) at=$&t_a
  meas tran b_dac{$k} find v(dac{$k}) at=$&t_b
end
.endc
.end
