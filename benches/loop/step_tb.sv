// Phase step on the real-number loop, started like the loop bench's runs

`timescale 1ps / 1fs

module loop_step_tb;

  parameter int BAND = 8;
  parameter int CODE = 16;
  parameter int ICP = 3;
  parameter int MSEL = 2;
  parameter int CYCLES = 48;
  parameter real START_PS = 120.0;
  parameter real PERIOD_PS = 2500.0;
  // the divider rests for this long with its clock running, well over its four edges
  parameter real REST_PS = 2000.0;

  logic ref_clk = 0;
  logic hold = 1;
  logic div_rst = 1;
  logic pfd_clr = 1;
  logic fb;

  rouqa_loop_model u_loop (
    .ref_clk, .en_bias(1'b1), .en_vco(1'b1), .en_ilfd(1'b1), .band(4'(BAND)), .dac(6'(CODE)), .icp(4'(ICP)),
    .msel(2'(MSEL)), .cal_sel(1'b0), .cal_en(1'b0), .hold, .preset(1'b0), .div_rst, .pfd_clr, .fb
  );

  int fb_count = 0;
  int ref_count = 0;
  bit started = 0;

  always @(posedge fb)
    if (started) begin
      $display("fb_%0d = %.9e", fb_count, $realtime * 1.0e-12);
      fb_count++;
    end

  always @(posedge ref_clk) begin
    $display("ref_%0d = %.9e", ref_count, $realtime * 1.0e-12);
    ref_count++;
  end

  // the divider must give its two fb edges within four reference periods of the restart
  initial begin
    #(REST_PS + 4 * PERIOD_PS);
    if (!started) $fatal(1, "no two fb edges within four reference periods of the divider restart");
  end

  // The pump holds and the PFD is cleared through the divider restart. Two fb edges give the period
  // at the start vctrl, and the first ref edge leads the third by START_PS.
  initial begin
    realtime first, second;
    if (!(START_PS > -PERIOD_PS / 2 && START_PS < PERIOD_PS / 2))
      $fatal(1, "a start of %.3f ps is not within half a reference period", START_PS);
    #(REST_PS);
    if (!u_loop.ilfd_locked) $error("the ILFD is not locked at code %0d before the restart", CODE);
    div_rst = 0;
    @(posedge fb) first = $realtime;
    @(posedge fb) second = $realtime;
    started = 1;
    hold = 0;
    pfd_clr = 0;
    #(2 * second - first - START_PS - $realtime);
    repeat (CYCLES + 2) begin
      ref_clk = 1;
      #(PERIOD_PS / 2);
      ref_clk = 0;
      #(PERIOD_PS / 2);
    end
    $display("model_cycles = %0d", ref_count);
    $finish;
  end

endmodule
