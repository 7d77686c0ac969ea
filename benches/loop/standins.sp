* Behavioural stand-ins for the closed-loop bench (never used inside circuits/)

* VCO: frequency from a line in vctrl, clamped to [fmin, fmax]
* The phase is integrated relative to f0*time, so the integrator node holds only the excess
* phase in cycles and stays small over a long run. The integrator is off at time 0, because
* at the operating point any vctrl away from v0 would drive it through its leak to kilovolts.
.subckt vco_standin vctrl band3 band2 band1 band0 en vp vn vdd vss
+ f0=6.4e9 kvco=2.9e9 v0=0.35 fmin=4e9 fmax=8e9 phase0=0.25 sharpness=4
Bfreq vss excess I = 1e-9 * (min(max({f0} + {kvco} * (v(vctrl, vss) - {v0}), {fmin}), {fmax})
+ * (0.5 + 0.5 * tanh((v(en, vss) - 0.5 * v(vdd, vss)) / 0.02)) - {f0}) * u(time)
Cphase excess vss 1e-9
Rphase excess vss 1e12
Bp vpi vss V = v(vss) + 0.5 * v(vdd, vss) * (1 + tanh({sharpness} * sin(6.283185307179586 * ({f0} * time + v(excess, vss) + {phase0}))))
Bn vni vss V = v(vss) + 0.5 * v(vdd, vss) * (1 - tanh({sharpness} * sin(6.283185307179586 * ({f0} * time + v(excess, vss) + {phase0}))))
Rp vpi vp 100
Rn vni vn 100
Cp vp vss 2f
Cn vn vss 2f
Rband3 band3 vss 1g
Rband2 band2 vss 1g
Rband1 band1 vss 1g
Rband0 band0 vss 1g
.ends vco_standin

* ILFD, buffer and counter as one divide-by-ratio from vp to fb
* count sets where in the cycle the counter starts, and delay stands for the chain's latency.
.subckt chain_standin vp vn fb vdd vss ratio=16 count=0 delay=50p edge=20p
Bsplit vdiff vss V = v(vss) + 0.5 * v(vdd, vss) + v(vp, vn)
Rsplit vdiff vss 1g
Rvn vn vss 1g
Aclock [vdiff] [clock] chain_adc
Acount clock divided chain_div
Aout [divided] [fb] chain_dac
.model chain_adc adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-13 fall_delay=1e-13)
.model chain_div d_fdiv(div_factor={ratio} high_cycles={ratio / 2} i_count={count} rise_delay={delay} fall_delay={delay})
.model chain_dac dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})
.ends chain_standin

* three-state PFD with a delayed reset
.subckt pfd_standin ref fb up upb dn dnb slip vdd vss treset=30p edge=15p slip_width=100p
Ain [ref fb] [refd fbd] pfd_adc
Ahigh high pfd_high
Alow low pfd_low
Aup high refd low reset upq upqb pfd_dff
Adn high fbd low reset dnq dnqb pfd_dff
Areset [upq dnq] reset pfd_and
Aslip_up upq uplate pfd_late
Aslip_dn dnq dnlate pfd_late
Aslip_upand [upq uplate] upwide pfd_gate
Aslip_dnand [dnq dnlate] dnwide pfd_gate
Aslip [upwide dnwide] slipq pfd_or
Aout [upq upqb dnq dnqb slipq] [up upb dn dnb slip] pfd_dac
.model pfd_adc adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-13 fall_delay=1e-13)
.model pfd_high d_pullup
.model pfd_low d_pulldown
.model pfd_dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model pfd_and d_and(rise_delay={treset} fall_delay=1e-12)
.model pfd_late d_buffer(rise_delay={slip_width} fall_delay=1e-12)
.model pfd_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})
.ends pfd_standin

* charge pump: Icp = 15 uA + 3 uA * code, up sources into vctrl
.subckt chargepump_standin up upb dn dnb icp3 icp2 icp1 icp0 hold preset vmid ib vctrl vc1 vdd vss
Bpump vss vctrl I = (15u + 3u * (8 * u(v(icp3, vss) - 0.5 * v(vdd, vss)) + 4 * u(v(icp2, vss) - 0.5 * v(vdd, vss))
+ + 2 * u(v(icp1, vss) - 0.5 * v(vdd, vss)) + u(v(icp0, vss) - 0.5 * v(vdd, vss))))
+ * (0.5 * tanh((v(up, vss) - 0.5 * v(vdd, vss)) / 0.03) - 0.5 * tanh((v(dn, vss) - 0.5 * v(vdd, vss)) / 0.03))
+ * (0.5 - 0.5 * tanh((v(hold, vss) - 0.5 * v(vdd, vss)) / 0.03))
Spreset vctrl vmid preset vss cp_switch
Sreset1 vc1 vmid preset vss cp_switch
.model cp_switch sw(vt={0.5 * vdd} vh=0.01 ron=100 roff=1e12)
Rib ib vdd 1meg
Rupb upb vss 1g
Rdnb dnb vss 1g
.ends chargepump_standin

* loop filter with the corner's passive spread
.subckt loopfilter_standin vctrl vc1 vdd vss r=7.5k c1=32p c2=0.8p
R1 vctrl vc1 {r * rscale}
C1 vc1 vss {c1 * cscale}
C2 vctrl vss {c2 * cscale}
.ends loopfilter_standin
