// Pump charge of one PFD pulse from vmid, read once the filter has settled

`timescale 1ps / 1fs

module model_pump_tb import rouqa_params::*; ();

  logic ref_clk, fb, clr, preset, up, dn, slip;
  real current, vctrl, vc1, track_start, track_level, track_ramp, track_decay;

  rnm_pfd u_pfd (.ref_clk, .fb, .clr, .up, .dn, .slip);
  rnm_pump u_pump (
    .up, .dn, .hold(1'b0), .en(1'b1), .icp(4'd5), .track_start, .track_level, .track_ramp, .track_decay,
    .current
  );
  rnm_filter u_filter (.current, .preset, .vctrl, .vc1, .track_start, .track_level, .track_ramp, .track_decay);

  function automatic real charge();
    return (c1 + c2) * (track_value(track_start, track_level, track_ramp, track_decay, $realtime) - vmid);
  endfunction

  initial begin
    ref_clk = 0;
    fb = 0;
    clr = 0;
    preset = 1;
    #1000 preset = 0;
    #1000 ref_clk = 1;
    #200 fb = 1;
    #1000 ref_clk = 0;
    fb = 0;
    #100000 $display("charge_late_fb = %.6e", charge());
    $display("slip_late_fb = %0d", slip);
    preset = 1;
    #1000 preset = 0;
    #1000 fb = 1;
    #200 ref_clk = 1;
    #1000 ref_clk = 0;
    fb = 0;
    #100000 $display("charge_early_fb = %.6e", charge());
    $display("slip_early_fb = %0d", slip);
    preset = 1;
    #1000 preset = 0;
    #1000 fb = 1;
    #20 ref_clk = 1;
    #1000 ref_clk = 0;
    fb = 0;
    #100000 $display("charge_short = %.6e", charge());
    $display("slip_short = %0d", slip);
    clr = 1;
    #1000 ref_clk = 1;
    #1000 $display("up_during_clear = %0d", up);
    $finish;
  end

endmodule
