current_design rouqa_ctrl
create_clock -name ref -period 2500.0000 [get_ports {ref_clk}]
set_timing_derate -early 0.9500
