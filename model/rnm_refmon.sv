// Reference monitor: two fb falling edges without a ref rising edge flag the reference as lost

`timescale 1ps / 1fs

module rnm_refmon (
  input  logic ref_clk,
  input  logic fb,
  input  logic out_en,
  output logic ref_lost
);

  int falls;

  initial begin
    falls = 0;
    ref_lost = 0;
  end

  always @(posedge ref_clk) falls = 0;

  always @(negedge fb) begin
    falls++;
    if (falls >= 2 && out_en === 1'b1) ref_lost = 1;
  end

  // latched until out_en is low
  always @(out_en) if (out_en !== 1'b1) ref_lost = 0;

endmodule
