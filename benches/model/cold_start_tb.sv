// Cold start through the controller in the real-number model, from reset to lock at one rate

`timescale 1ps / 1fs

module cold_start_tb import rouqa_params::*; #(parameter int DAC_BITS = 6) ();

  localparam real REF_PS = 2500.0;
  localparam logic [3:0] ADDR_CTRL = 4'd0;
  localparam logic [3:0] ADDR_EDGES = 4'd3;

  logic ref_clk = 0;
  logic rst_n;
  logic [3:0] reg_addr = 0;
  logic reg_write = 0;
  logic [15:0] reg_wdata = 0;
  logic [15:0] reg_rdata;
  logic clk_i, clk_ib, clk_q, clk_qb, fb;

  rouqa_model #(.DAC_BITS(DAC_BITS)) dut (
    .ref_clk, .rst_n, .reg_addr, .reg_write, .reg_wdata, .reg_rdata, .clk_i, .clk_ib, .clk_q, .clk_qb, .fb
  );

  always #(REF_PS / 2.0) ref_clk = ~ref_clk;

  // count windows: every divider restart
  int windows = 0;
  always @(posedge dut.div_rst) windows++;

  // preset code, and whether the ILFD was locked there when the search first left it
  int preset_code = -1;
  int preset_locked = -1;
  int codes_tried = 0;
  bit locked_at_preset = 0;
  always @(posedge ref_clk)
    if (dut.en_ilfd === 1'b1) begin
      if (preset_code < 0) preset_code = dut.dac;
      else if (preset_locked < 0 && dut.dac != preset_code) preset_locked = locked_at_preset;
      if (dut.dac == preset_code) locked_at_preset = dut.ilfd_locked;
    end
  always @(dut.dac) if (dut.en_ilfd === 1'b1) codes_tried++;

  int rate;
  int limit_us;
  int hold_ns;
  realtime released, lock_time;
  bit done;

  initial begin
    if (!$value$plusargs("rate=%d", rate)) $fatal(1, "no +rate=");
    if (!$value$plusargs("limit_us=%d", limit_us)) $fatal(1, "no +limit_us=");
    if (!$value$plusargs("hold_ns=%d", hold_ns)) $fatal(1, "no +hold_ns=");

    // reset with the reference running, then enable at the rate; the reset needs an edge, because the
    // fb-domain flops see no clock while it is held
    #10 rst_n = 0;
    repeat (4) @(posedge ref_clk);
    #(REF_PS / 4.0) rst_n = 1;
    released = $realtime;

    // the controller's reset synchroniser takes two reference edges
    repeat (3) @(posedge ref_clk);
    @(negedge ref_clk);
    reg_addr = ADDR_CTRL;
    reg_wdata = 16'(1 | (rate << 1));
    reg_write = 1;
    @(negedge ref_clk);
    reg_write = 0;

    done = 0;
    fork
      begin
        wait (dut.locked === 1'b1 && dut.cal_done === 1'b1);
        done = 1;
      end
      #(limit_us * 1.0e6);
      wait (dut.cal_fail === 1'b1);
    join_any
    disable fork;
    lock_time = $realtime;

    // lock must hold after it is declared
    if (done) #(hold_ns * 1.0e3);
    reg_addr = ADDR_EDGES;
    #1;
    $display("locked = %0d", done && dut.locked === 1'b1);
    if (done) $display("cold_start_us = %.4f", (lock_time - released) * 1.0e-6);
    $display("cal_fail = %0d", dut.cal_fail === 1'b1);
    $display("band = %0d", dut.band);
    $display("windows = %0d", windows);
    $display("preset_code = %0d", preset_code);
    $display("preset_locked = %0d", preset_locked);
    $display("codes_tried = %0d", codes_tried);
    $display("edge_low = %0d", reg_rdata[7:0]);
    $display("edge_high = %0d", reg_rdata[15:8]);
    $display("dac = %0d", dut.dac);
    $display("vctrl_v = %.4f", dut.vctrl);
    $finish;
  end

endmodule
