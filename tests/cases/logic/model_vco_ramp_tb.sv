// VCO edges while the filter charges: 10 uA from vmid into band 5, times of rising edges 100, 200 and 300

`timescale 1ps / 1fs

module model_vco_ramp_tb import rouqa_params::*; ();

  real current;
  logic preset;
  real vctrl, vc1, track_start, track_level, track_ramp, track_decay, freq, temp_c;
  logic out;
  int edges = 0;

  rnm_filter u_filter (.current, .preset, .vctrl, .vc1, .track_start, .track_level, .track_ramp, .track_decay);

  rnm_vco u_vco (
    .en(1'b1), .band(4'd5), .track_start, .track_level, .track_ramp, .track_decay, .temp_c, .out, .freq
  );

  initial begin
    load();
    temp_c = temp;
    current = 0.0;
    preset = 1;
    #1000 preset = 0;
    current = 10.0e-6;
  end

  // edges counted from the release at 1 ns
  always @(posedge out)
    if ($realtime > 1000.0) begin
      edges++;
      if (edges % 100 == 0) $display("edge_%0d_ps = %.4f", edges, $realtime - 1000.0);
      if (edges == 300) $finish;
    end

endmodule
