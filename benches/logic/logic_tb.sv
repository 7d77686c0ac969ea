// Logic cases around the real-number model: the controller closes its loops through rouqa_model

`timescale 1ps / 1fs

module logic_tb import rouqa_params::*; #(parameter int DAC_BITS = 6) ();

  localparam logic [3:0] ADDR_CTRL = 4'd0;
  localparam logic [3:0] ADDR_STATUS = 4'd1;
  localparam logic [3:0] ADDR_DAC = 4'd2;
  localparam logic [3:0] ADDR_EDGES = 4'd3;
  localparam logic [3:0] ADDR_PRESET_INDEX = 4'd8;
  localparam logic [3:0] ADDR_PRESET = 4'd9;
  localparam real REF_PS = 2500.0;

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

  // reference, stopped while ref_stopped
  bit ref_stopped = 0;

  always begin
    #(REF_PS / 2.0);
    if (!ref_stopped) ref_clk = ~ref_clk;
  end

  int failures = 0;

  task automatic fail(string what);
    failures++;
    $display("fail: %s (at %.3f us)", what, $realtime * 1.0e-6);
  endtask

  // monitors

  int presets = 0;
  int starts = 0;
  int output_edges = 0;
  realtime last_output_edge;
  realtime shortest_high = 1.0e9;
  realtime rise_i;
  real output_period = REF_PS / 8.0;

  always @(posedge dut.preset) presets++;

  // A start turns the calibration divider on, which the second band's preset does not.
  always @(posedge dut.cal_en) starts++;

  realtime out_en_fell, vco_off, ilfd_off;
  always @(negedge dut.out_en) out_en_fell = $realtime;
  always @(negedge dut.en_vco) vco_off = $realtime;
  always @(negedge dut.en_ilfd) ilfd_off = $realtime;

  always @(posedge clk_i or posedge clk_ib or posedge clk_q or posedge clk_qb) begin
    output_edges++;
    last_output_edge = $realtime;
  end

  bit high_i = 0;
  always @(posedge clk_i) begin
    rise_i = $realtime;
    high_i = 1;
  end
  always @(negedge clk_i)
    if (high_i) begin
      high_i = 0;
      if ($realtime - rise_i < shortest_high) shortest_high = $realtime - rise_i;
    end

  // PFD start rule: the pump holds through every divider restart, and pfd_clr is high up to the
  // last reference cycle before the release
  realtime clr_fell;
  always @(negedge dut.pfd_clr) clr_fell = $realtime;

  always @(posedge dut.div_rst) begin
    #1;
    if (dut.hold !== 1'b1) fail("divider restart without hold");
  end

  always @(negedge dut.hold) begin
    #1;
    if (dut.div_rst === 1'b1) fail("hold released while the divider is held");
  end

  always @(negedge dut.div_rst)
    if (dut.pfd_clr !== 1'b1 && $realtime - clr_fell > REF_PS)
      fail($sformatf("divider released %.0f ps after pfd_clr fell", $realtime - clr_fell));

  // out_en rises only with lock
  always @(posedge dut.out_en) begin
    #1;
    if (dut.locked !== 1'b1) fail("out_en raised without lock");
  end

  // register port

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

  task automatic power_on();
    rst_n = 0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1;
    repeat (4) @(posedge ref_clk);
  endtask

  task automatic enable(int rate);
    write(ADDR_CTRL, 16'(1 | (rate << 1)));
  endtask

  task automatic wait_outcome(int limit, output int cycles);
    cycles = 0;
    while (dut.locked !== 1'b1 && dut.cal_fail !== 1'b1 && cycles < limit) begin
      @(posedge ref_clk);
      cycles++;
    end
  endtask

  // The VCO is held while the edges are counted, so its frequency then is sampled when cal_done rises.
  real held_vco;
  always @(posedge dut.cal_done) held_vco = dut.f_vco;

  // lock edges of the ILFD table at a VCO frequency
  task automatic edges_at(real f_vco, output int low, output int high);
    low = -1;
    high = -1;
    for (int code = 0; code < (1 << DAC_BITS); code++)
      if (f_vco / 2.0 >= ilfd_frequency(code) * (1.0 - ilfd_low) && f_vco / 2.0 <= ilfd_frequency(code) * (1.0 + ilfd_high)) begin
        if (low < 0) low = code;
        high = code;
      end
  endtask

  // The search must find the exact window of the held VCO and set its midpoint, and those edges must be
  // the window at N times the reference, where the loop runs afterwards.
  task automatic check_edges(string name, int rate);
    logic [15:0] edges, code;
    int low, high, target_low, target_high;
    real target;
    target = 2.0 * (6 + rate) * 400.0e6;
    edges_at(held_vco, low, high);
    edges_at(target, target_low, target_high);
    read(ADDR_EDGES, edges);
    read(ADDR_DAC, code);
    $display("%s_edges = %0d", name, edges[7:0] * 1000 + edges[15:8]);
    $display("%s_held_error_pct = %.3f", name, 100.0 * (held_vco / target - 1.0));
    if (edges[7:0] != low || edges[15:8] != high || code != (low + high) / 2)
      fail($sformatf("%s: edges %0d to %0d, code %0d, against %0d to %0d, code %0d at the held %.4f GHz", name,
                     edges[7:0], edges[15:8], code, low, high, (low + high) / 2, held_vco * 1.0e-9));
    else if (low != target_low || high != target_high)
      fail($sformatf("%s: VCO held %.2f %% off the target, so the edges are %0d to %0d against %0d to %0d at %.1f GHz",
                     name, 100.0 * (held_vco / target - 1.0), low, high, target_low, target_high, target * 1.0e-9));
  endtask

  task automatic preset_code(int rate, int band, output int code);
    logic [15:0] data;
    write(ADDR_PRESET_INDEX, 16'((rate << 4) | band));
    read(ADDR_PRESET, data);
    code = data;
  endtask

  // Outputs run at the rate once the loop has settled, 200 reference cycles after lock: four outputs
  // with 6 + msel periods each a reference cycle.
  task automatic check_outputs(string name, int rate);
    int counted;
    repeat (200) @(posedge ref_clk);
    counted = output_edges;
    repeat (40) @(posedge ref_clk);
    if (output_edges - counted < 4 * 40 * (6 + rate) - 4 || output_edges - counted > 4 * 40 * (6 + rate) + 4)
      fail($sformatf("%s: %0d output edges in 40 reference cycles, not %0d", name, output_edges - counted, 4 * 40 * (6 + rate)));
    if (dut.locked !== 1'b1) fail($sformatf("%s: lock lost after 200 cycles", name));
  endtask

  // lock from power-up at a rate, with edges and outputs checked
  task automatic cold_start(string name, int rate, bit expect_preset_outside);
    int cycles, band_found, preset;
    realtime start;
    output_period = REF_PS / (6 + rate);
    power_on();
    start = $realtime;
    enable(rate);
    wait_outcome(4000, cycles);
    $display("%s_lock_us = %.3f", name, ($realtime - start) * 1.0e-6);
    if (dut.locked !== 1'b1) begin
      fail($sformatf("%s: no lock in %0d cycles (cal_fail %b)", name, cycles, dut.cal_fail));
      return;
    end
    band_found = dut.band;
    preset_code(rate, band_found, preset);
    check_edges(name, rate);
    if (expect_preset_outside) begin
      int low, high;
      edges_at(2.0 * (6 + rate) * 400.0e6, low, high);
      if (preset >= low && preset <= high) fail($sformatf("%s: preset %0d lies inside %0d to %0d, so the case tests nothing", name, preset, low, high));
    end
    check_outputs(name, rate);
  endtask

  // cases

  // DR-11 and the unreachable trim: cal_fail, and no output edge before or after it
  task automatic cal_fail_case(string name, int rate, int hold_cycles, output bit gated);
    int cycles, edges;
    power_on();
    enable(rate);
    wait_outcome(6000, cycles);
    gated = 0;
    if (dut.cal_fail !== 1'b1) begin
      fail($sformatf("%s: no cal_fail (locked %b after %0d cycles)", name, dut.locked, cycles));
      return;
    end
    edges = output_edges;
    repeat (hold_cycles) @(posedge ref_clk);
    if (dut.cal_fail !== 1'b1) fail($sformatf("%s: cal_fail cleared", name));
    if (output_edges != 0) fail($sformatf("%s: %0d output edges", name, output_edges));
    gated = dut.cal_fail === 1'b1 && output_edges == 0 && dut.locked !== 1'b1;
  endtask

  task automatic band_gap_case();
    bit gated;
    int first;
    first = presets;
    cal_fail_case("band_gap", 2, 400, gated);
    // the second bracketing band is tried with its own preset before cal_fail
    if (presets - first < 2) fail($sformatf("band_gap: %0d presets, so the other band was not tried", presets - first));
  endtask

  // DR-16: fb at half the reference rate while unlocked codes are counted
  task automatic half_rate_case();
    logic [15:0] status;
    cold_start("half_rate", 2, 0);
    read(ADDR_STATUS, status);
    if (status[3]) fail("half_rate: reference flagged lost");
    if (starts != 1) fail($sformatf("half_rate: %0d restarts", starts - 1));
  endtask

  // loss and return of the reference
  task automatic ref_loss_case();
    logic [15:0] status;
    int cycles, edges_after;
    realtime stopped;
    cold_start("ref_loss", 2, 0);
    @(posedge ref_clk);
    stopped = $realtime;
    ref_stopped = 1;
    #(20 * REF_PS);
    $display("ref_loss_stop_periods = %.2f", (last_output_edge - stopped) / REF_PS);
    if (last_output_edge - stopped > 4 * REF_PS)
      fail($sformatf("ref_loss: outputs ran %.2f reference periods after the last ref edge", (last_output_edge - stopped) / REF_PS));
    edges_after = output_edges;
    ref_stopped = 0;
    repeat (8) @(posedge ref_clk);
    read(ADDR_STATUS, status);
    if (!status[3]) fail("ref_loss: reference loss not flagged");
    if (dut.locked === 1'b1) fail("ref_loss: still locked after the reference returned");
    wait_outcome(4000, cycles);
    if (dut.locked !== 1'b1) fail($sformatf("ref_loss: no relock in %0d cycles", cycles));
    check_outputs("ref_loss", 2);
  endtask

  // the step of the sequence, read from the controls
  function automatic bit in_step(int step);
    case (step)
      0: return dut.preset === 1'b1 && dut.div_rst === 1'b1;
      1: return dut.preset === 1'b1 && dut.div_rst === 1'b0 && dut.cal_sel === 1'b1;
      2: return dut.en_ilfd === 1'b1 && dut.hold === 1'b1 && dut.cal_sel === 1'b0;
      default: return dut.locked === 1'b1;
    endcase
  endfunction

  // Disable in the start step, the band search, the edge search and in lock, each reached from an
  // enable, then enable to lock. out_en must fall at the write and the rings two reference cycles later.
  task automatic disable_case();
    string steps[4] = '{"start", "band search", "edge search", "lock"};
    int cycles;
    bit was_on, ilfd_on;
    realtime written;
    power_on();
    foreach (steps[k]) begin
      enable(2);
      cycles = 0;
      while (!in_step(k) && cycles < 4000) begin
        @(posedge ref_clk);
        cycles++;
      end
      if (k == 1 || k == 2) repeat (20) @(posedge ref_clk);
      if (!in_step(k)) fail($sformatf("disable: the %s step was not reached", steps[k]));
      was_on = dut.out_en;
      ilfd_on = dut.en_ilfd;
      write(ADDR_CTRL, 16'(2 << 1));
      written = $realtime - REF_PS / 2.0;
      repeat (8) @(posedge ref_clk);
      if (dut.en_vco !== 1'b0 || dut.en_ilfd !== 1'b0 || dut.out_en !== 1'b0)
        fail($sformatf("disable in %s: rings or outputs still on (vco %b ilfd %b out_en %b)", steps[k], dut.en_vco,
                       dut.en_ilfd, dut.out_en));
      if (was_on && out_en_fell > written + 1)
        fail($sformatf("disable in %s: out_en fell %.0f ps after the write", steps[k], out_en_fell - written));
      if (vco_off < written + 2 * REF_PS - 1 || (ilfd_on && ilfd_off < written + 2 * REF_PS - 1))
        fail($sformatf("disable in %s: rings off %.0f ps after the write, not two reference cycles", steps[k],
                       (ilfd_on && ilfd_off < vco_off ? ilfd_off : vco_off) - written));
    end
    enable(2);
    wait_outcome(4000, cycles);
    if (dut.locked !== 1'b1) fail("disable: no lock after the last enable");
    check_edges("disable", 2);
    check_outputs("disable", 2);
  endtask

  initial begin
    string name;
    int rate, cycles;
    bit gated;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case= given");
    #1;
    if (name == "cold_2g4") cold_start(name, 0, 0);
    else if (name == "cold_2g8") cold_start(name, 1, 0);
    else if (name == "cold_3g2") cold_start(name, 2, 0);
    else if (name == "preset_below" || name == "preset_above" || name == "dac7") cold_start(name, 2, 1);
    else if (name == "narrow_lock") cold_start(name, 2, 0);
    else if (name == "acquisition") begin
      cold_start(name, 2, 0);
      if (starts != 1) fail($sformatf("acquisition: %0d restarts", starts - 1));
    end
    else if (name == "band_gap") band_gap_case();
    else if (name == "unreachable_trim") begin
      cal_fail_case(name, 2, 400, gated);
      $display("unreachable_trim_gated = %0d", gated);
    end
    else if (name == "half_rate") half_rate_case();
    else if (name == "ref_loss") ref_loss_case();
    else if (name == "disable") disable_case();
    else $fatal(1, "unknown case %s", name);
    if (output_edges > 0 && shortest_high < 0.4 * output_period)
      fail($sformatf("shortest clk_i pulse %.1f ps, under 40 %% of %.1f ps", shortest_high, output_period));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
