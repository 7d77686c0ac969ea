// Ring VCO: band table over vctrl with temperature drift, edges from the integrated phase

`timescale 1ps / 1fs

module rnm_vco import rouqa_params::*; (
  input  logic       en,
  input  logic [3:0] band,
  input  real        track_start,
  input  real        track_level,
  input  real        track_ramp,
  input  real        track_decay,
  input  real        temp_c,
  output logic       out,
  output real        freq
);

  real phase;      // cycles: out is high from 0 to 0.5 and low from 0.5 to 1
  realtime since;
  int unsigned token;
  int unsigned wake;
  bit running;
  bit outside;

  // Table segment in use, searched again only when vctrl leaves it, because a search of the
  // table at every edge is most of the run time in Icarus.
  int  segment_band;
  real segment_low, segment_high, segment_base, segment_slope;

  function automatic void find_segment(real v);
    int k, i;
    k = vco_points - 1;
    segment_band = band;
    if (v < vco_v[0]) begin
      segment_low = -1.0e9;
      segment_high = vco_v[0];
      segment_base = vco_f[band][0];
      segment_slope = 0.0;
    end else if (v >= vco_v[k]) begin
      segment_low = vco_v[k];
      segment_high = 1.0e9;
      segment_base = vco_f[band][k];
      segment_slope = 0.0;
    end else begin
      for (i = 0; i < k - 1; i++)
        if (v < vco_v[i+1]) break;
      segment_low = vco_v[i];
      segment_high = vco_v[i+1];
      segment_base = vco_f[band][i];
      segment_slope = (vco_f[band][i+1] - vco_f[band][i]) / (vco_v[i+1] - vco_v[i]);
    end
  endfunction

  function automatic real frequency_at(real t);
    real v;
    v = track_value(track_start, track_level, track_ramp, track_decay, t);
    if (!vco_inside(v) && !outside)
      $error("vctrl %.4f V is outside the VCO grid %.3f to %.3f V", v, vco_v[0], vco_v[vco_points-1]);
    outside = !vco_inside(v);
    if (band != segment_band || v < segment_low || v >= segment_high) find_segment(v);
    return (segment_base + segment_slope * (v - segment_low)) * (1.0 + vco_tc * (temp_c - temp));
  endfunction

  // The frequency over the next half cycle is taken at its midpoint, placed with the last frequency.
  task automatic schedule();
    real remaining, guess;
    token++;
    if (!running) return;
    remaining = (out ? 0.5 : 1.0) - phase;
    if (remaining < 0.0) remaining = 0.0;
    guess = freq > 0.0 ? freq : frequency_at($realtime);
    freq = frequency_at($realtime + 0.5 * remaining / guess * 1.0e12);
    wake <= #(remaining / freq * 1.0e12) token;
  endtask

  // A change of vctrl's track, band or temperature keeps the phase and reschedules the next edge.
  task automatic update();
    if (running) phase += freq * ($realtime - since) * 1.0e-12;
    since = $realtime;
    running = en === 1'b1 && !(^band === 1'bx);
    if (!running) begin
      freq = 0.0;
      phase = 0.5;
      out = 0;
    end
    schedule();
  endtask

  initial begin
    load();
    out = 0;
    freq = 0.0;
    phase = 0.5;
    running = 0;
    outside = 0;
    segment_band = -1;
    token = 0;
    since = 0;
    update();

    // again once every process listens, since an input may have moved earlier at time zero
    #0 update();
  end

  always @(en, band, track_start, track_level, track_ramp, track_decay, temp_c) update();

  always @(wake)
    if (wake == token) begin
      since = $realtime;
      phase = out ? 0.5 : 0.0;
      out = ~out;
      schedule();
    end

endmodule
