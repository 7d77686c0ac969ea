// Divider by 6 + msel with a synchronous restart

`timescale 1ps / 1fs

module rnm_divider (
  input  logic       div_in,
  input  logic [1:0] msel,
  input  logic       rst,
  output logic       fb
);

  int count;          // div_in rising edges since the restart
  int edges_in_reset;
  int modulus;
  bit restarting;

  initial begin
    fb = 0;
    count = 0;
    edges_in_reset = 0;
    restarting = 0;
  end

  always @(posedge rst) begin
    edges_in_reset = 0;
    restarting = 1;
  end

  // The restart clears the counter by shifting zeros in, so it needs four clock edges.
  always @(negedge rst) begin
    if (restarting && edges_in_reset < 4) $error("divider restart released after %0d div_in edges, not 4", edges_in_reset);
    restarting = 0;
  end

  // fb rises on the second div_in edge after the restart, then every 6 + msel edges
  always @(posedge div_in) begin
    if (rst !== 1'b0) begin
      edges_in_reset++;
      count = 0;
      fb = 0;
    end else begin
      if ((^msel === 1'bx) || msel == 2'd3) $error("divider msel %b is not 0 to 2", msel);
      modulus = 6 + msel;
      count++;
      if ((count - 2) % modulus == 0) fb = 1;
      else if ((count - 2) % modulus == modulus / 2) fb = 0;
    end
  end

  always @(rst) if (rst !== 1'b0) fb = 0;

endmodule
