// Real-number loop with its controls as ports, for the model and loop benches

`timescale 1ps / 1fs

module rouqa_loop_model import rouqa_params::*; #(parameter int DAC_BITS = 6) (
  input  logic                ref_clk,
  input  logic                en_bias,
  input  logic                en_vco,
  input  logic                en_ilfd,
  input  logic [3:0]          band,
  input  logic [DAC_BITS-1:0] dac,
  input  logic [3:0]          icp,
  input  logic [1:0]          msel,
  input  logic                cal_sel,
  input  logic                cal_en,
  input  logic                hold,
  input  logic                preset,
  input  logic                div_rst,
  input  logic                pfd_clr,
  output logic                fb
);

  real temp_c;
  real vctrl, vc1, f_vco;
  logic slip, ilfd_locked;
  logic clk_i, clk_ib, clk_q, clk_qb;

  initial begin
    load();
    temp_c = temp;
  end

  rnm_loop #(.DAC_BITS(DAC_BITS)) u_loop (
    .ref_clk, .en_bias, .en_vco, .en_ilfd, .band, .dac, .icp, .msel, .cal_sel, .cal_en, .hold,
    .preset, .div_rst, .pfd_clr, .temp_c, .fb, .slip, .i(clk_i), .ib(clk_ib), .q(clk_q), .qb(clk_qb),
    .ilfd_locked, .vctrl, .vc1, .f_vco
  );

  // every control known, reported for the first 20 cycles; a reduction finds X, since Icarus 13 gave
  // wrong $isunknown results here
  int unknown_cycles = 0;

  always @(posedge ref_clk)
    if ((^{en_bias, en_vco, en_ilfd, band, dac, icp, msel, cal_sel, cal_en, hold, preset, div_rst, pfd_clr} === 1'bx) &&
        unknown_cycles++ < 20)
      $error("unknown control: en %b%b%b band %b dac %b icp %b msel %b cal %b%b hold %b preset %b div_rst %b pfd_clr %b",
             en_bias, en_vco, en_ilfd, band, dac, icp, msel, cal_sel, cal_en, hold, preset, div_rst, pfd_clr);

endmodule
