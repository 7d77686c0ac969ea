// The loop's blocks from PFD to divider, shared by both model tops

`timescale 1ps / 1fs

module rnm_loop #(parameter int DAC_BITS = 6) (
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
  input  real                 temp_c,
  output logic                fb,
  output logic                slip,
  output logic                i,
  output logic                ib,
  output logic                q,
  output logic                qb,
  output logic                ilfd_locked,
  output real                 vctrl,
  output real                 vc1,
  output real                 f_vco
);

  logic up, dn, vco, div_in;
  real current, f_free;
  real track_start, track_level, track_ramp, track_decay;

  rnm_pfd u_pfd (.ref_clk, .fb, .clr(pfd_clr), .up, .dn, .slip);

  rnm_pump u_pump (
    .up, .dn, .hold, .en(en_bias), .icp, .track_start, .track_level, .track_ramp, .track_decay, .current
  );

  rnm_filter u_filter (
    .current, .preset, .vctrl, .vc1, .track_start, .track_level, .track_ramp, .track_decay
  );

  rnm_vco u_vco (
    .en(en_vco), .band, .track_start, .track_level, .track_ramp, .track_decay, .temp_c, .out(vco),
    .freq(f_vco)
  );

  rnm_ilfd #(.DAC_BITS(DAC_BITS)) u_ilfd (
    .vco, .f_vco, .dac, .en(en_ilfd), .i, .ib, .q, .qb, .locked(ilfd_locked), .f_free
  );

  rnm_calpath u_calpath (.vco, .i_tap(i), .cal_sel, .cal_en, .div_in);

  rnm_divider u_divider (.div_in, .msel, .rst(div_rst), .fb);

endmodule
