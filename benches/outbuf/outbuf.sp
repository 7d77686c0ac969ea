* Rouqa output buffer testbench: edge delays, duty, power and input charge under one drive
* run.py writes the included files into the run folder: the corner header, the cells (the buffer
* with an offset parameter on every transistor), the case parameters and the drive (the bench
* driver of driver.sp, or the divider).
.include header.sp
.include cells.sp
.include case.sp
.include drive.sp

* device under test on its own supply, with the next stage's load
Vddbuf vddbuf 0 {vdd}
Vsense inp inp_dut 0
Xdut inp_dut inn out vddbuf 0 outbuf_dut
Cload out 0 20f
Bdiff diff 0 v=v(inp)-v(inn)

.csparam t_settle={t_settle}
.csparam cycles={cycles}
.csparam edges={cycles+1}
.csparam lead={1/(8*freq)}
.csparam half={vdd/2}
.csparam supply={vdd}
.csparam charge_window={1/(6*freq)}
.tran {tstep} {t_settle + (cycles + 1.5)/freq}
.options method=trap

.control
set num_threads=1
option numdgt=7
run

* The window opens on the first rising input crossing after the settling time. A measured time
* keeps only seven digits (0.001 ps at 5 ns), so every figure is a trig-targ difference, and the
* absolute times only mark where each search starts, a leading eighth of a period early.
meas tran t_open when v(diff)=0 rise=1 from=$&t_settle
let rise_sum = 0
let fall_sum = 0
let high_sum = 0
let t_in = t_open
let k = 0
while k < cycles
  unlet d_rise d_fall d_high t_fall_in t_next
  let t_from = t_in - lead
  meas tran d_rise trig v(diff) val=0 rise=1 td=$&t_from targ v(out) val=$&half rise=1 td=$&t_from
  meas tran d_high trig v(out) val=$&half rise=1 td=$&t_from targ v(out) val=$&half fall=1 td=$&t_from
  meas tran t_fall_in when v(diff)=0 fall=1 from=$&t_in
  let t_from = t_fall_in - lead
  meas tran d_fall trig v(diff) val=0 fall=1 td=$&t_from targ v(out) val=$&half fall=1 td=$&t_from
  meas tran t_next when v(diff)=0 rise=1 from=$&t_fall_in
  let rise_sum = rise_sum + d_rise
  let fall_sum = fall_sum + d_fall
  let high_sum = high_sum + d_high
  let t_in = t_next
  let k = k + 1
end
let t_close = t_in
let t_from = t_open - lead
meas tran span trig v(diff) val=0 rise=1 td=$&t_from targ v(diff) val=0 rise=$&edges td=$&t_from

* edges, duty and power over whole cycles
let period_ps = span / cycles * 1e12
let delay_rise_ps = rise_sum / cycles * 1e12
let delay_fall_ps = fall_sum / cycles * 1e12
let duty_pct = 100 * high_sum / span
meas tran i_buf avg i(vddbuf) from=$&t_open to=$&t_close
let power_mw = -i_buf * supply * 1e3
meas tran out_low min v(out) from=$&t_open to=$&t_close
meas tran out_high max v(out) from=$&t_open to=$&t_close

* drive: swing and 20-80 % edge times of inp
meas tran in_low min v(inp) from=$&t_open to=$&t_close
meas tran in_high max v(inp) from=$&t_open to=$&t_close
let level_20 = in_low + 0.2 * (in_high - in_low)
let level_80 = in_low + 0.8 * (in_high - in_low)
let t_from = t_open - lead
meas tran in_rise trig v(inp) val=$&level_20 rise=1 td=$&t_from targ v(inp) val=$&level_80 rise=1 td=$&t_from
let in_rise_ps = in_rise * 1e12
meas tran t_fall_in when v(diff)=0 fall=1 from=$&t_open
let t_from = t_fall_in - lead
meas tran in_fall trig v(inp) val=$&level_80 fall=1 td=$&t_from targ v(inp) val=$&level_20 fall=1 td=$&t_from
let in_fall_ps = in_fall * 1e12

* input capacitance: charge into the input across the first rising edge of the window, less the
* bias resistor's current, which flows through the coupling capacitor and steps at the edge
let t_a = t_open - charge_window
let t_b = t_open + charge_window
let t_c = t_open - 2 * charge_window
let t_d = t_open + 2 * charge_window
meas tran q_edge integ i(vsense) from=$&t_a to=$&t_b
meas tran i_before avg i(vsense) from=$&t_c to=$&t_a
meas tran i_after avg i(vsense) from=$&t_b to=$&t_d
meas tran v_before find v(inp) at=$&t_a
meas tran v_after find v(inp) at=$&t_b
let cin_ff = (q_edge - (i_before + i_after) * charge_window) / (v_after - v_before) * 1e15

print delay_rise_ps delay_fall_ps period_ps duty_pct power_mw cin_ff
print out_low out_high in_low in_high in_rise_ps in_fall_ps
.endc
.end
