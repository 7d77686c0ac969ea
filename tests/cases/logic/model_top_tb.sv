// rouqa_model around a stand-in controller, for the assertions of the top

`timescale 1ps / 1fs

module model_top_tb;

  logic ref_clk = 0;
  logic rst_n;
  logic [15:0] reg_rdata;
  logic clk_i, clk_ib, clk_q, clk_qb, fb;
  int edges = 0;

  rouqa_model dut (
    .ref_clk, .rst_n, .reg_addr(4'd0), .reg_write(1'b0), .reg_wdata(16'd0), .reg_rdata, .clk_i, .clk_ib,
    .clk_q, .clk_qb, .fb
  );

  always #1250 ref_clk = ~ref_clk;
  always @(posedge clk_i) edges++;

  initial begin
    rst_n = 0;
    #5000 rst_n = 1;
    edges = 0;
    #50000;
    $display("clk_i_edges = %0d", edges);
    $finish;
  end

endmodule
