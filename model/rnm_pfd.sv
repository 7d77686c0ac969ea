// Three-state PFD with its reset overlap, clear and slip flag

`timescale 1ps / 1fs

module rnm_pfd import rouqa_params::*; (
  input  logic ref_clk,
  input  logic fb,
  input  logic clr,
  output logic up,
  output logic dn,
  output logic slip
);

  realtime pulse_start;
  bit resetting;

  initial begin
    load();
    up = 0;
    dn = 0;
    slip = 0;
    resetting = 0;
  end

  // An edge that arrives while clr is high or the reset is under way sets nothing.
  always @(posedge ref_clk)
    if (clr === 1'b0 && !resetting && !up) begin
      if (!dn) pulse_start = $realtime;
      up = 1;
    end

  always @(posedge fb)
    if (clr === 1'b0 && !resetting && !dn) begin
      if (!up) pulse_start = $realtime;
      dn = 1;
    end

  // reset path, then slip from the width of the pulse just ended
  always @(posedge up or posedge dn)
    if (up && dn && !resetting) begin
      resetting = 1;
      #(pfd_reset * 1.0e12);
      if (up || dn) slip = ($realtime - pulse_start) > pfd_slip * 1.0e12;
      up = 0;
      dn = 0;
      resetting = 0;
    end

  always @(clr)
    if (clr !== 1'b0) begin
      up = 0;
      dn = 0;
    end

endmodule
