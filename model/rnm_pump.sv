// Charge pump: up and down currents from the table at the present vctrl

`timescale 1ps / 1fs

module rnm_pump import rouqa_params::*; (
  input  logic       up,
  input  logic       dn,
  input  logic       hold,
  input  logic       en,
  input  logic [3:0] icp,
  input  real        track_start,
  input  real        track_level,
  input  real        track_ramp,
  input  real        track_decay,
  output real        current
);

  initial begin
    load();
    update();

    // again once every process listens, since an input may have moved earlier at time zero
    #0 update();
  end

  // Hold steers both sources to the idle node. The current is taken at vctrl when a switch moves
  // and then held, so it is piecewise constant between PFD events.
  always @(up, dn, hold, en, icp) update();

  task automatic update();
    real vctrl;
    vctrl = track_value(track_start, track_level, track_ramp, track_decay, $realtime);
    current = 0.0;
    if (en === 1'b1 && hold === 1'b0 && !(^icp === 1'bx)) begin
      if (up === 1'b1) current += pump_current(1'b1, icp, vctrl);
      if (dn === 1'b1) current -= pump_current(1'b0, icp, vctrl);
    end
  endtask

endmodule
