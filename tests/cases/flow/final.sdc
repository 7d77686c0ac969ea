###############################################################################
# Created by write_sdc
###############################################################################
current_design rouqa_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ref -period 2500.0000 [get_ports {ref_clk}]
set_propagated_clock [get_clocks {ref}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
