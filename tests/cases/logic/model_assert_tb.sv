// Loop model run for the runner's tests: +unknown drives an X band, +short_restart releases the divider
// after one div_in edge, +quiet prints no figure

`timescale 1ps / 1fs

module model_assert_tb import rouqa_params::*; ();

  logic ref_clk = 0;
  logic fb;
  logic [3:0] band;
  logic div_rst = 1;

  rouqa_loop_model dut (
    .ref_clk, .en_bias(1'b1), .en_vco(1'b1), .en_ilfd(1'b0), .band, .dac(6'd0), .icp(4'd3), .msel(2'd2),
    .cal_sel(1'b1), .cal_en(1'b1), .hold(1'b1), .preset(1'b0), .div_rst, .pfd_clr(1'b1), .fb
  );

  always #1250 ref_clk = ~ref_clk;

  initial begin
    band = $test$plusargs("unknown") ? 4'bx : 4'd5;
    #10000 div_rst = 0;
    if ($test$plusargs("short_restart")) begin
      #2000 div_rst = 1;
      #400 div_rst = 0;
    end
    #10000;
    if (!$test$plusargs("quiet")) $display("vctrl = %.4f", dut.vctrl);
    $finish;
  end

endmodule
