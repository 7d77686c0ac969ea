// Filter step response: 30 uA for 10 ns from vmid, then open

`timescale 1ps / 1fs

module model_filter_tb import rouqa_params::*; ();

  real current;
  logic preset;
  real vctrl, vc1, track_start, track_level, track_ramp, track_decay;
  real times[5] = '{1000.0, 4000.0, 10000.0, 13000.0, 40000.0};

  rnm_filter dut (.current, .preset, .vctrl, .vc1, .track_start, .track_level, .track_ramp, .track_decay);

  initial begin
    current = 0.0;
    preset = 1;
    #2000 preset = 0;
    #1000 current = 30.0e-6;
    #10000 current = 0.0;
  end

  // times after the step at 3 ns
  initial begin
    foreach (times[k]) begin
      #(3000.0 + times[k] - $realtime);
      $display("track_%0d = %.9e", k, track_value(track_start, track_level, track_ramp, track_decay, $realtime));
      $display("vctrl_%0d = %.9e", k, vctrl);
      $display("vc1_%0d = %.9e", k, vc1);
    end
    $finish;
  end

endmodule
