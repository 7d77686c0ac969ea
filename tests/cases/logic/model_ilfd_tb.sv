// fb count through the ILFD over 32 reference cycles with the VCO held, at codes in and out of lock

`timescale 1ps / 1fs

module model_ilfd_tb import rouqa_params::*; ();

  logic ref_clk = 0;
  logic fb;
  logic [5:0] dac;
  int count;
  bit counting;
  int codes[3] = '{15, 40, 3};

  rouqa_loop_model dut (
    .ref_clk, .en_bias(1'b1), .en_vco(1'b1), .en_ilfd(1'b1), .band(4'd5), .dac, .icp(4'd3), .msel(2'd2),
    .cal_sel(1'b0), .cal_en(1'b0), .hold(1'b1), .preset(1'b1), .div_rst(1'b0), .pfd_clr(1'b1), .fb
  );

  always #1250 ref_clk = ~ref_clk;

  always @(posedge fb) if (counting) count++;

  initial begin
    foreach (codes[k]) begin
      dac = codes[k];
      #20000;
      @(posedge ref_clk);
      count = 0;
      counting = 1;
      repeat (32) @(posedge ref_clk);
      counting = 0;
      $display("count_code%0d = %0d", codes[k], count);
      $display("locked_code%0d = %0d", codes[k], dut.ilfd_locked);
      $display("f_free_code%0d = %.6e", codes[k], dut.u_loop.f_free);
    end
    $display("f_vco = %.6e", dut.f_vco);
    $finish;
  end

endmodule
