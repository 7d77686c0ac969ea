// Logic cases around the direct fb harness: fb-to-ref skew (DR-5), skew in lock (DR-6), band edges (DR-13)

`timescale 1ps / 1fs

module harness_tb import rouqa_params::*; #(parameter int DAC_BITS = 6) ();

  localparam logic [3:0] ADDR_CTRL = 4'd0;
  localparam logic [3:0] ADDR_STATUS = 4'd1;
  localparam logic [3:0] ADDR_DAC = 4'd2;
  localparam logic [3:0] ADDR_EDGES = 4'd3;
  localparam int RATE = 2;
  localparam int COLD_START_CYCLES = 4000;

  logic ref_clk = 0;
  logic rst_n;
  logic [3:0] reg_addr = 0;
  logic reg_write = 0;
  logic [15:0] reg_wdata = 0;
  logic [15:0] reg_rdata;
  logic fb, slip;

  logic en_bias, en_vco, en_ilfd;
  logic [3:0] band;
  logic [DAC_BITS-1:0] dac;
  logic [3:0] icp;
  logic [1:0] msel;
  logic cal_sel, cal_en, hold, preset, div_rst, pfd_clr, out_en, locked, cal_done, cal_fail;

  rouqa_ctrl #(.DAC_BITS(DAC_BITS)) u_ctrl (
    .ref_clk, .rst_n, .fb, .slip, .ref_lost(1'b0), .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
    .en_bias, .en_vco, .en_ilfd, .band, .dac, .icp, .msel, .cal_sel, .cal_en, .hold, .preset, .div_rst,
    .pfd_clr, .out_en, .locked, .cal_done, .cal_fail
  );

  logic_fb_harness #(.DAC_BITS(DAC_BITS)) u_loop (
    .ref_clk, .en_bias, .en_vco, .en_ilfd, .band, .dac, .icp, .msel, .cal_sel, .cal_en, .hold, .preset,
    .div_rst, .pfd_clr, .fb, .slip
  );

  always #1250 ref_clk = ~ref_clk;

  int failures = 0;
  int losses = 0;
  int restarts = 0;

  always @(negedge locked) if (rst_n) losses++;
  always @(posedge preset) restarts++;

  task automatic fail(string what);
    failures++;
    $display("fail: %s", what);
  endtask

  task automatic write(logic [3:0] addr, logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    reg_wdata = data;
    reg_write = 1;
    @(negedge ref_clk);
    reg_write = 0;
  endtask

  task automatic read(logic [3:0] addr, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    #1 data = reg_rdata;
  endtask

  // power-on reset, then enable at the rate, and wait for lock or cal_fail
  task automatic cold_start(output int cycles);
    rst_n = 0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1;
    repeat (4) @(posedge ref_clk);
    write(ADDR_CTRL, 16'(1 | (RATE << 1)));
    cycles = 0;
    while (locked !== 1'b1 && cal_fail !== 1'b1 && cycles < COLD_START_CYCLES) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  // lock edges of the ILFD table at the VCO frequency where the loop settles
  task automatic expected_edges(output int low, output int high);
    real f_half;
    f_half = (6 + RATE) * 400.0e6;
    low = -1;
    high = -1;
    for (int code = 0; code < (1 << DAC_BITS); code++)
      if (f_half >= ilfd_frequency(code) * (1.0 - ilfd_low) && f_half <= ilfd_frequency(code) * (1.0 + ilfd_high)) begin
        if (low < 0) low = code;
        high = code;
      end
  endtask

  task automatic check_edges(string name);
    logic [15:0] edges, code;
    int low, high;
    expected_edges(low, high);
    read(ADDR_EDGES, edges);
    read(ADDR_DAC, code);
    if (edges[7:0] != low || edges[15:8] != high || code != (low + high) / 2)
      fail($sformatf("%s: edges %0d to %0d, code %0d, against %0d to %0d, code %0d", name, edges[7:0],
                     edges[15:8], code, low, high, (low + high) / 2));
  endtask

  // DR-5: skew from -50 to +50 ps with jitter, every cold start calibrates the same edges and holds lock
  task automatic skew_case(int hold_cycles);
    int cycles, lost;
    for (int skew = -50; skew <= 50; skew++) begin
      u_loop.skew_ps = skew;
      u_loop.jitter_ps = 2.0;
      cold_start(cycles);
      if (locked !== 1'b1) fail($sformatf("skew %0d ps: no lock in %0d cycles", skew, cycles));
      check_edges($sformatf("skew %0d ps", skew));
      lost = losses;
      repeat (hold_cycles) @(posedge ref_clk);
      if (losses != lost || locked !== 1'b1) fail($sformatf("skew %0d ps: %0d loss-of-lock events", skew, losses - lost));
    end
  endtask

  // DR-6: in lock at -25, -5, 0, +5 and +25 ps with 3 ps of jitter, no restart
  task automatic in_lock_case(int hold_cycles);
    int cycles, started;
    int skews[5] = '{-25, -5, 0, 5, 25};
    foreach (skews[k]) begin
      u_loop.skew_ps = skews[k];
      u_loop.jitter_ps = 3.0;
      cold_start(cycles);
      if (locked !== 1'b1) fail($sformatf("in lock at %0d ps: no lock", skews[k]));
      started = restarts;
      repeat (hold_cycles) @(posedge ref_clk);
      if (restarts != started || locked !== 1'b1)
        fail($sformatf("in lock at %0d ps: %0d restarts", skews[k], restarts - started));
    end
  endtask

  // DR-13: the VCO table scaled so that each band end lies 0.5 % above or below the target
  task automatic band_edge_case();
    real target, ends[2], scale;
    int cycles, kept, holders;
    target = 2.0 * (6 + RATE) * 400.0e6;
    u_loop.skew_ps = 0.0;
    u_loop.jitter_ps = 0.0;
    for (int b = 0; b < 16; b++) begin
      ends[0] = vco_frequency(b, 0.15);
      ends[1] = vco_frequency(b, vdd - 0.15);
      foreach (ends[e])
        for (int side = -1; side <= 1; side += 2) begin
          scale = target * (1.0 + side * 0.005) / ends[e];
          u_loop.vco_scale = scale;
          holders = 0;
          for (int other = 0; other < 16; other++)
            if (vco_frequency(other, 0.15) * scale <= target && vco_frequency(other, vdd - 0.15) * scale >= target)
              holders++;
          cold_start(cycles);
          kept = band;
          if (holders == 0) begin
            if (cal_fail !== 1'b1) fail($sformatf("band %0d end %0d side %0d: no band holds the target, but no cal_fail (locked %b, band %0d, %0d cycles)", b, e, side, locked, band, cycles));
          end else if (locked !== 1'b1) begin
            fail($sformatf("band %0d end %0d side %0d: no lock (cal_fail %b)", b, e, side, cal_fail));
          end else if (!(vco_frequency(kept, 0.15) * scale <= target && vco_frequency(kept, vdd - 0.15) * scale >= target)) begin
            fail($sformatf("band %0d end %0d side %0d: band %0d kept does not hold the target", b, e, side, kept));
          end
        end
    end
    u_loop.vco_scale = 1.0;
  endtask

  initial begin
    string name;
    int hold_cycles;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case= given");
    if (!$value$plusargs("hold_cycles=%d", hold_cycles)) hold_cycles = 1000;
    #1;
    if (name == "skew") skew_case(hold_cycles);
    else if (name == "in_lock") in_lock_case(hold_cycles);
    else if (name == "band_edges") band_edge_case();
    else $fatal(1, "unknown case %s", name);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
