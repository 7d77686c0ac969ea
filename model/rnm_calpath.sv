// Calibration path: VCO divided by 2 when cal_en, and the mux into the divider

`timescale 1ps / 1fs

module rnm_calpath (
  input  logic vco,
  input  logic i_tap,
  input  logic cal_sel,
  input  logic cal_en,
  output logic div_in
);

  logic half;

  initial half = 0;

  always @(posedge vco or negedge cal_en)
    if (cal_en !== 1'b1) half <= 0;
    else half <= ~half;

  assign div_in = cal_sel ? half : i_tap;

endmodule
