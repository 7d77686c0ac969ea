// Injection-locked divide-by-2: follows the VCO inside its lock window, free-runs outside it

`timescale 1ps / 1fs

module rnm_ilfd import rouqa_params::*; #(parameter int DAC_BITS = 6) (
  input  logic                vco,
  input  real                 f_vco,
  input  logic [DAC_BITS-1:0] dac,
  input  logic                en,
  output logic                i,
  output logic                ib,
  output logic                q,
  output logic                qb,
  output logic                locked,
  output real                 f_free
);

  // Johnson state of the two stages: 0 (I low, Q low), 1 (I high), 2 (both high), 3 (Q high)
  logic [1:0] state;
  int unsigned token;
  int unsigned wake;
  bit running;

  // lock window as VCO frequencies at the present code
  real slowest, fastest;

  assign i = state == 2'd1 || state == 2'd2;
  assign q = state == 2'd2 || state == 2'd3;
  assign ib = running & ~i;
  assign qb = running & ~q;

  task automatic schedule();
    token++;
    if (running && !locked && f_free > 0.0) wake <= #(0.25e12 / f_free) token;
  endtask

  task automatic update(bit code_changed);
    bit was_locked;
    was_locked = locked;
    locked = running && f_free > 0.0 && f_vco >= slowest && f_vco <= fastest;
    if (code_changed || locked != was_locked) schedule();
  endtask

  task automatic set_code();
    running = en === 1'b1 && !(^dac === 1'bx);
    f_free = running ? ilfd_frequency(dac) : 0.0;
    slowest = 2.0 * f_free * (1.0 - ilfd_low);
    fastest = 2.0 * f_free * (1.0 + ilfd_high);
    if (!running) state = 0;
    update(1);
  endtask

  initial begin
    load();
    for (int k = 0; k < ilfd_points; k++)
      if (ilfd_code[k] > (1 << DAC_BITS) - 1)
        $fatal(1, "ilfd_code %g does not fit a %0d-bit DAC", ilfd_code[k], DAC_BITS);
    state = 0;
    locked = 0;
    token = 0;
    set_code();

    // again once every process listens, since an input may have moved earlier at time zero
    #0 set_code();
  end

  always @(dac, en) set_code();

  // f_vco moves at every VCO edge, so the timer restarts only when the lock changes
  always @(f_vco)
    if ((running && f_free > 0.0 && f_vco >= slowest && f_vco <= fastest) != locked) update(0);

  // locked: one step a VCO edge, so the output runs at f_vco / 2 with Q a VCO half-period behind I
  always @(vco)
    if (running && locked) state = state + 2'd1;

  // unlocked: one step a quarter of the ring's own period
  always @(wake)
    if (wake == token) begin
      state = state + 2'd1;
      schedule();
    end

endmodule
