* Rouqa loop top: the leaf cells wired into the PLL, outputs ungated

.subckt rouqa_core ref en_bias en_vco en_ilfd band3 band2 band1 band0 dac5 dac4 dac3 dac2 dac1 dac0
+ icp3 icp2 icp1 icp0 msel1 msel0 cal_sel cal_en hold preset rst pfd_clr
+ clk_i clk_ib clk_q clk_qb fb slip vctrl vdd vss

* reference and loop
xbias en_bias ibcp ibdiv vmid vdd vss bias
xpfd ref fb pfd_clr up upb dn dnb slip vdd vss pfd
xpump up upb dn dnb icp3 icp2 icp1 icp0 hold preset vmid ibcp vctrl vc1 vdd vss chargepump
xfilter vctrl vc1 vss loopfilter
xvco vctrl band3 band2 band1 band0 en_vco vp vn vdd vss vco

* quadrature divider and buffers
xilfd vp vn dac5 dac4 dac3 dac2 dac1 dac0 en_ilfd ibdiv ip in qp qn vdd vss ilfd
xbuf_i ip in clk_i vdd vss outbuf
xbuf_ib in ip clk_ib vdd vss outbuf
xbuf_q qp qn clk_q vdd vss outbuf
xbuf_qb qn qp clk_qb vdd vss outbuf

* The divider's own buffer taps I. One dummy on Q gives every ILFD output the same three buffer inputs.
xbuf_tap ip in i_tap vdd vss outbuf
xbuf_dummy qp qn q_dummy vdd vss outbuf
* stands for the calibration path's i_tap input
c_dummy q_dummy vss {0.25f*cscale}

* feedback
xcal vp vn i_tap cal_sel cal_en div_in vdd vss calpath
xdivider div_in msel1 msel0 rst fb vdd vss divider

c_vc1 vc1 vss {cwire}
c_vmid vmid vss {cwire}
c_ibcp ibcp vss {cwire}
c_ibdiv ibdiv vss {cwire*wire_div}
c_up up vss {cwire}
c_upb upb vss {cwire}
c_dn dn vss {cwire}
c_dnb dnb vss {cwire}
c_vp vp vss {cwire}
c_vn vn vss {cwire}
c_ip ip vss {cwire*wire_div}
c_in in vss {cwire*wire_div}
c_qp qp vss {cwire*wire_div}
c_qn qn vss {cwire*wire_div}
c_i_tap i_tap vss {cwire}
c_div_in div_in vss {cwire}
.ends rouqa_core
