rtl/rouqa_tables.sv
rtl/rouqa_sync.sv
rtl/rouqa_gray_sample.sv
rtl/rouqa_fb_counter.sv
rtl/rouqa_slip_sync.sv
rtl/rouqa_ref_watchdog.sv
rtl/rouqa_ctrl.sv
