// Divider ratio through the calibration path, VCO edges against fb edges for msel 0, 1 and 2

`timescale 1ps / 1fs

module model_divider_tb import rouqa_params::*; ();

  logic ref_clk = 0;
  logic fb;
  logic [1:0] msel;
  logic div_rst;
  int vco_edges, fb_edges;
  bit counting;

  rouqa_loop_model dut (
    .ref_clk, .en_bias(1'b1), .en_vco(1'b1), .en_ilfd(1'b0), .band(4'd5), .dac(6'd0), .icp(4'd3), .msel,
    .cal_sel(1'b1), .cal_en(1'b1), .hold(1'b1), .preset(1'b1), .div_rst, .pfd_clr(1'b1), .fb
  );

  always #1250 ref_clk = ~ref_clk;

  always @(posedge dut.u_loop.u_vco.out) if (counting) vco_edges++;
  always @(posedge fb) if (counting) fb_edges++;

  initial begin
    for (int m = 0; m < 3; m++) begin
      msel = m;
      div_rst = 1;
      #5000 div_rst = 0;
      @(posedge fb);
      vco_edges = 0;
      fb_edges = 0;
      counting = 1;
      repeat (100) @(posedge fb);
      counting = 0;
      $display("ratio_msel%0d = %.6f", m, real'(vco_edges) / fb_edges);
    end
    $finish;
  end

endmodule
