// Output gate: a latch open while the clock is low, so the output stops low and never glitches

`timescale 1ps / 1fs

module rnm_outgate (
  input  logic clk,
  input  logic en,
  input  logic stop,
  input  logic clr,
  output logic out
);

  logic open_gate;

  initial open_gate = 0;

  // The transistor gate adds a synchroniser ahead of this latch; its two output cycles are left out.
  always @(clk, en, stop, clr)
    if (clr !== 1'b0) open_gate = 0;
    else if (clk === 1'b0) open_gate = en === 1'b1 && stop === 1'b0;

  assign out = clk & open_gate;

endmodule
