// Reset test of rouqa_ctrl; compile with the files of rtl/rouqa_ctrl.f, e.g. iverilog -g2012 -Ptb_reset.DAC_BITS=7
`timescale 1ps/1ps

module tb_reset;

  parameter int DAC_BITS = 6;

  logic                ref_clk = 1'b0;
  logic                rst_n = 1'b1;
  logic                fb = 1'b0, slip = 1'b0, ref_lost = 1'b0;
  logic [3:0]          reg_addr = 4'd0;
  logic                reg_write = 1'b0;
  logic [15:0]         reg_wdata = 16'd0;
  logic [15:0]         reg_rdata;
  logic                en_bias, en_vco, en_ilfd;
  logic [3:0]          band;
  logic [DAC_BITS-1:0] dac;
  logic [3:0]          icp;
  logic [1:0]          msel;
  logic                cal_sel, cal_en, hold, preset, div_rst, pfd_clr, out_en, locked, cal_done, cal_fail;

  rouqa_ctrl #(.DAC_BITS(DAC_BITS)) dut (.*);

  // 400 MHz reference, and fb near it so the fb-domain flops see edges through reset
  always #1250 ref_clk = ~ref_clk;
  always #1300 fb = ~fb;

  logic [DAC_BITS+31:0] controls;
  assign controls = {en_bias, en_vco, en_ilfd, band, dac, icp, msel, cal_sel, cal_en, hold, preset, div_rst,
                     pfd_clr, out_en, locked, cal_done, cal_fail};

  int unknown, checked;

  task automatic count_unknown(input string when);
    int found = 0;
    for (int i = 0; i < $bits(controls); i++) begin
      checked++;
      if (controls[i] !== 1'b0 && controls[i] !== 1'b1) found++;
    end
    for (int address = 0; address < 16; address++) begin
      reg_addr = address[3:0];
      #1;
      for (int i = 0; i < 16; i++) begin
        checked++;
        if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1) found++;
      end
    end
    reg_addr = 4'd0;
    $display("x_outputs_%s = %0d", when, found);
    unknown += found;
  endtask

  initial begin
    unknown = 0;
    checked = 0;

    // flops start unknown; reset arrives with ref already running
    repeat (5) @(posedge ref_clk);
    #300 rst_n = 1'b0;
    #100 count_unknown("in_reset");
    repeat (20) @(posedge ref_clk);
    #300 rst_n = 1'b1;
    repeat (16) @(posedge ref_clk);
    #100 count_unknown("after_reset");

    $display("checked_bits = %0d", checked);
    $display("x_outputs = %0d", unknown);
    $finish;
  end

endmodule
