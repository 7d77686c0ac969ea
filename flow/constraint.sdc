# Rouqa controller, times in ps and capacitances in fF

set ref_period  2500
set fb_period   740
set slip_period 2500
set derate      0.05

# clocks
create_clock -name ref -period $ref_period [get_ports ref_clk]
create_clock -name fb -period $fb_period [get_ports fb]
create_clock -name slip -period $slip_period [get_ports slip]
set_clock_uncertainty -setup 25 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# fb and slip reach ref only through the Gray samples and two-flop synchronisers, and ref reaches
# the fb and slip flops only through their reset, released while div_rst and pfd_clr hold fb and slip
set_clock_groups -asynchronous -group ref -group fb -group slip

# on-chip variation
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 4 [all_outputs]

# register port, launched by the host on ref
set register_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_input_delay -clock ref -max [expr {0.3 * $ref_period}] $register_inputs
set_input_delay -clock ref -min 50 $register_inputs
set_output_delay -clock ref -max [expr {0.3 * $ref_period}] [get_ports {reg_rdata[*]}]
set_output_delay -clock ref -min 0 [get_ports {reg_rdata[*]}]

# Power-on reset is asynchronous and reaches only the reset synchroniser, so its delay just bounds
# the wire to it.
set_input_delay -clock ref -max [expr {0.3 * $ref_period}] [get_ports rst_n]
set_input_delay -clock ref -min 50 [get_ports rst_n]

# refmon sets ref_lost on an fb falling edge, and a synchroniser takes it into ref
set_input_delay -clock fb -clock_fall -max [expr {0.3 * $fb_period}] [get_ports ref_lost]
set_input_delay -clock fb -clock_fall -min 0 [get_ports ref_lost]

# The analog controls must settle within half a period, so that hold, pfd_clr and div_rst reach
# their blocks in the order of a divider restart.
set analog_outputs [get_ports {en_bias en_vco en_ilfd band[*] dac[*] icp[*] msel[*] cal_sel cal_en
  hold preset div_rst out_en locked cal_done cal_fail}]
set_output_delay -clock ref -max [expr {0.5 * $ref_period}] $analog_outputs
set_output_delay -clock ref -min 0 $analog_outputs

# pfd_clr leaves on the falling edge and must release the PFD before the next rising edge
set_output_delay -clock ref -max 500 [get_ports pfd_clr]
set_output_delay -clock ref -min 0 [get_ports pfd_clr]
