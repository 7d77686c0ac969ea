// VCO rising edges over 200 ns at vmid, for two bands and two temperatures

`timescale 1ps / 1fs

module model_vco_tb import rouqa_params::*; ();

  logic ref_clk = 0;
  logic fb;
  logic [3:0] band;
  int edges;
  bit counting;

  rouqa_loop_model dut (
    .ref_clk, .en_bias(1'b1), .en_vco(1'b1), .en_ilfd(1'b0), .band, .dac(6'd0), .icp(4'd3), .msel(2'd2),
    .cal_sel(1'b1), .cal_en(1'b1), .hold(1'b1), .preset(1'b1), .div_rst(1'b1), .pfd_clr(1'b1), .fb
  );

  always #1250 ref_clk = ~ref_clk;

  always @(posedge dut.u_loop.u_vco.out) if (counting) edges++;

  task automatic count(string name);
    #10000;
    edges = 0;
    counting = 1;
    #200000;
    counting = 0;
    $display("%s = %0d", name, edges);
  endtask

  initial begin
    band = 5;
    count("edges_band5");
    band = 10;
    count("edges_band10");
    #1 dut.temp_c = temp + 100.0;
    count("edges_band10_hot");
    $finish;
  end

endmodule
