// Loop filter: R from vctrl to vc1, C1 on vc1, C2 on vctrl, solved exactly between pump events

`timescale 1ps / 1fs

module rnm_filter import rouqa_params::*; (
  input  real  current,
  input  logic preset,
  output real  vctrl,
  output real  vc1,
  output real  track_start,
  output real  track_level,
  output real  track_ramp,
  output real  track_decay
);

  // The exact vctrl between events is track_value() of the four track outputs, which the VCO and
  // the pump read. The vctrl and vc1 nets are refreshed for observers each time vctrl has moved by
  // REFRESH_V, which keeps the event count low during long pump pulses.
  localparam real REFRESH_V = 1.0e-3;
  localparam real LONGEST_PS = 5000.0;

  real charge;     // C2·vctrl + C1·vc1
  real diff;       // vctrl − vc1
  real held;       // pump current since the last event
  bit  tied;       // preset since the last event
  realtime since;
  int unsigned token;
  int unsigned wake;

  // Charge grows with the current, and the difference relaxes to I·R·C1/(C1 + C2) with τ = R·Cs.
  task automatic advance();
    real dt, final_diff;
    dt = ($realtime - since) * 1.0e-12;
    since = $realtime;
    if (dt <= 0.0 || tied) return;
    final_diff = held * r * c1 / (c1 + c2);
    charge += held * dt;
    diff = final_diff + (diff - final_diff) * $exp(-dt / filter_tau());
  endtask

  task automatic publish();
    real final_diff;
    vctrl = (charge + c1 * diff) / (c1 + c2);
    vc1 = (charge - c2 * diff) / (c1 + c2);
    final_diff = tied ? 0.0 : held * r * c1 / (c1 + c2);
    track_level = (charge + c1 * final_diff) / (c1 + c2);
    track_ramp = tied ? 0.0 : held / (c1 + c2);
    track_decay = c1 * (diff - final_diff) / (c1 + c2);
    track_start = $realtime;
  endtask

  // next refresh when vctrl has moved by REFRESH_V at its steepest slope over the step
  task automatic schedule();
    real slope, steepest, dt_ps;
    token++;
    if (tied) return;
    if (held == 0.0 && $abs(c1 * diff / (c1 + c2)) < 1.0e-6) return;
    slope = (held - diff / r) / c2;
    steepest = $abs(slope) > $abs(held / (c1 + c2)) ? $abs(slope) : $abs(held / (c1 + c2));
    dt_ps = REFRESH_V / steepest * 1.0e12;
    if (dt_ps > LONGEST_PS) dt_ps = LONGEST_PS;
    wake <= #(dt_ps) token;
  endtask

  task automatic update();
    advance();
    held = current;
    tied = preset === 1'b1;
    if (tied) begin
      charge = (c1 + c2) * vmid;
      diff = 0.0;
    end
    publish();
    schedule();
  endtask

  initial begin
    load();
    token = 0;
    held = 0.0;
    tied = 0;
    since = 0;
    charge = c2 * vctrl_start + c1 * vc1_start;
    diff = vctrl_start - vc1_start;
    update();

    // again once every process listens, since an input may have moved earlier at time zero
    #0 update();
  end

  always @(current, preset) update();

  // observers only, so the track is left alone
  always @(wake)
    if (wake == token) begin
      advance();
      vctrl = (charge + c1 * diff) / (c1 + c2);
      vc1 = (charge - c2 * diff) / (c1 + c2);
      schedule();
    end

  // vctrl inside the pump's range, reported each time it leaves
  bit outside = 0;

  always @(vctrl) begin
    if ((vctrl < 0.0 || vctrl > vdd) && !outside) $error("vctrl %.4f V is outside 0 to vdd %.3f V", vctrl, vdd);
    outside = vctrl < 0.0 || vctrl > vdd;
  end

endmodule
