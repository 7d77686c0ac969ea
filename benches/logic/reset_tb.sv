// Reset test of rouqa_ctrl; compile with the files of rtl/rouqa_ctrl.f, e.g. iverilog -g2012 -Ptb_reset.DAC_BITS=7
`timescale 1ps/1ps

module tb_reset;

  parameter int DAC_BITS = 6;
  localparam int CONTROL_BITS = DAC_BITS + 32;

  // Two controllers share ref, fb and the register port. One gets a reset pulse while ref runs; the other
  // holds its reset low from time zero, which gives the simulator no falling edge to act on.
  logic ref_clk = 1'b0;
  logic fb = 1'b0, slip = 1'b0, ref_lost = 1'b0;
  logic pulsed_rst_n = 1'b1;
  logic early_rst_n = 1'b0;
  logic [3:0]  reg_addr = 4'd0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_wdata = 16'd0;

  for (genvar k = 0; k < 2; k++) begin : g_dut
    logic                en_bias, en_vco, en_ilfd;
    logic [3:0]          band;
    logic [DAC_BITS-1:0] dac;
    logic [3:0]          icp;
    logic [1:0]          msel;
    logic cal_sel, cal_en, hold, preset, div_rst, pfd_clr, out_en, locked, cal_done, cal_fail;
    logic [15:0]             rdata;
    logic [CONTROL_BITS-1:0] controls;
    logic                    fb_divided;

    // like the divider, fb stands still while div_rst is high
    assign fb_divided = fb && (div_rst === 1'b0);

    rouqa_ctrl #(.DAC_BITS(DAC_BITS)) dut (
      .ref_clk(ref_clk), .rst_n(k == 0 ? pulsed_rst_n : early_rst_n), .fb(fb_divided), .slip(slip),
      .ref_lost(ref_lost), .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata),
      .reg_rdata(rdata), .en_bias(en_bias), .en_vco(en_vco), .en_ilfd(en_ilfd), .band(band), .dac(dac),
      .icp(icp), .msel(msel), .cal_sel(cal_sel), .cal_en(cal_en), .hold(hold), .preset(preset),
      .div_rst(div_rst), .pfd_clr(pfd_clr), .out_en(out_en), .locked(locked), .cal_done(cal_done),
      .cal_fail(cal_fail)
    );

    assign controls = {en_bias, en_vco, en_ilfd, band, dac, icp, msel, cal_sel, cal_en, hold, preset,
                          div_rst, pfd_clr, out_en, locked, cal_done, cal_fail};
  end

  // 400 MHz reference, and fb near it
  always #1250 ref_clk = ~ref_clk;
  always #1300 fb = ~fb;

  int unknown, checked;

  function automatic logic [CONTROL_BITS-1:0] controls_of(input int k);
    return (k == 0) ? g_dut[0].controls : g_dut[1].controls;
  endfunction

  function automatic logic [15:0] rdata_of(input int k);
    return (k == 0) ? g_dut[0].rdata : g_dut[1].rdata;
  endfunction

  task automatic count_unknown(input int k, input string when);
    int found = 0;
    logic [CONTROL_BITS-1:0] controls = controls_of(k);
    logic [15:0] rdata;
    for (int i = 0; i < CONTROL_BITS; i++) begin
      checked++;
      if (controls[i] !== 1'b0 && controls[i] !== 1'b1) found++;
    end
    for (int address = 0; address < 16; address++) begin
      reg_addr = address[3:0];
      #1;
      rdata = rdata_of(k);
      for (int i = 0; i < 16; i++) begin
        checked++;
        if (rdata[i] !== 1'b0 && rdata[i] !== 1'b1) found++;
      end
    end
    reg_addr = 4'd0;
    $display("x_outputs_%s = %0d", when, found);
    unknown += found;
  endtask

  initial begin
    unknown = 0;
    checked = 0;

    // flops start unknown; the pulsed reset arrives with ref already running
    repeat (5) @(posedge ref_clk);
    #300 pulsed_rst_n = 1'b0;
    #100 count_unknown(0, "in_reset");
    count_unknown(1, "held_from_start");
    repeat (20) @(posedge ref_clk);
    #300 pulsed_rst_n = 1'b1;
    early_rst_n = 1'b1;
    repeat (16) @(posedge ref_clk);
    #100 count_unknown(0, "after_reset");
    count_unknown(1, "after_held_reset");

    // enable and run through the band search, which reads the fb-domain count
    @(negedge ref_clk);
    reg_wdata = 16'h0005;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
    repeat (480) @(posedge ref_clk);
    #100 count_unknown(0, "band_search");
    count_unknown(1, "band_search_after_held_reset");

    $display("checked_bits = %0d", checked);
    $display("x_outputs = %0d", unknown);
    $finish;
  end

endmodule
