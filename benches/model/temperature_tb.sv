// Temperature ramp in lock: the VCO drifts with temp_c, and the loop holds it with vctrl or recalibrates

`timescale 1ps / 1fs

module temperature_tb import rouqa_params::*; #(parameter int DAC_BITS = 6) ();

  localparam real REF_PS = 2500.0;
  localparam real STEP_PS = 10.0e3;
  localparam logic [3:0] ADDR_CTRL = 4'd0;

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

  int rate, limit_us, ramp_us, settle_us;
  real temp_from, temp_to;
  real vctrl_low, vctrl_high, vctrl_start;
  int lock_lost = 0;
  int presets = 0;
  bit ramping = 0;

  always @(negedge dut.locked) if (ramping) lock_lost++;
  always @(posedge dut.preset) if (ramping) presets++;
  always @(posedge ref_clk)
    if (ramping) begin
      if (dut.vctrl < vctrl_low) vctrl_low = dut.vctrl;
      if (dut.vctrl > vctrl_high) vctrl_high = dut.vctrl;
    end

  initial begin
    if (!$value$plusargs("rate=%d", rate)) $fatal(1, "no +rate=");
    if (!$value$plusargs("limit_us=%d", limit_us)) $fatal(1, "no +limit_us=");
    if (!$value$plusargs("ramp_us=%d", ramp_us)) $fatal(1, "no +ramp_us=");
    if (!$value$plusargs("settle_us=%d", settle_us)) $fatal(1, "no +settle_us=");
    if (!$value$plusargs("from=%f", temp_from)) $fatal(1, "no +from=");
    if (!$value$plusargs("to=%f", temp_to)) $fatal(1, "no +to=");

    // the model sets temp_c from the params file at time 0, so the start temperature follows it
    #1 dut.temp_c = temp_from;
    #10 rst_n = 0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1;
    repeat (3) @(posedge ref_clk);
    @(negedge ref_clk);
    reg_addr = ADDR_CTRL;
    reg_wdata = 16'(1 | (rate << 1));
    reg_write = 1;
    @(negedge ref_clk);
    reg_write = 0;

    fork
      wait (dut.locked === 1'b1 && dut.cal_done === 1'b1);
      #(limit_us * 1.0e6);
    join_any
    disable fork;
    if (dut.locked !== 1'b1) $fatal(1, "no lock at %.1f C within %0d us", temp_from, limit_us);
    #(settle_us * 1.0e6);

    vctrl_start = dut.vctrl;
    vctrl_low = dut.vctrl;
    vctrl_high = dut.vctrl;
    ramping = 1;
    for (real at = 0; at < ramp_us * 1.0e6; at += STEP_PS) begin
      dut.temp_c = temp_from + (temp_to - temp_from) * at / (ramp_us * 1.0e6);
      #(STEP_PS);
    end
    dut.temp_c = temp_to;
    #(settle_us * 1.0e6);
    ramping = 0;

    $display("vctrl_start_v = %.4f", vctrl_start);
    $display("vctrl_end_v = %.4f", dut.vctrl);
    $display("vctrl_low_v = %.4f", vctrl_low);
    $display("vctrl_high_v = %.4f", vctrl_high);
    $display("lock_lost = %0d", lock_lost);
    $display("recalibrations = %0d", presets);
    $display("locked_at_end = %0d", dut.locked === 1'b1);
    $display("band = %0d", dut.band);
    $finish;
  end

endmodule
