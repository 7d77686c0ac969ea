// Rouqa as a real-number model: the controller around the loop, reference monitor and output gates

`timescale 1ps / 1fs

module rouqa_model import rouqa_params::*; #(parameter int DAC_BITS = 6) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic        clk_i,
  output logic        clk_ib,
  output logic        clk_q,
  output logic        clk_qb,
  output logic        fb
);

  real temp_c;
  real vctrl, vc1, f_vco;
  logic slip, ref_lost, ilfd_locked;
  logic i, ib, q, qb;

  logic en_bias, en_vco, en_ilfd;
  logic [3:0] band;
  logic [DAC_BITS-1:0] dac;
  logic [3:0] icp;
  logic [1:0] msel;
  logic cal_sel, cal_en, hold, preset, div_rst, pfd_clr, out_en;
  logic locked, cal_done, cal_fail;

  initial begin
    load();
    temp_c = temp;
  end

  rouqa_ctrl #(.DAC_BITS(DAC_BITS)) u_ctrl (
    .ref_clk, .rst_n, .fb, .slip, .ref_lost, .reg_addr, .reg_write, .reg_wdata, .reg_rdata,
    .en_bias, .en_vco, .en_ilfd, .band, .dac, .icp, .msel, .cal_sel, .cal_en, .hold, .preset,
    .div_rst, .pfd_clr, .out_en, .locked, .cal_done, .cal_fail
  );

  rnm_loop #(.DAC_BITS(DAC_BITS)) u_loop (
    .ref_clk, .en_bias, .en_vco, .en_ilfd, .band, .dac, .icp, .msel, .cal_sel, .cal_en, .hold,
    .preset, .div_rst, .pfd_clr, .temp_c, .fb, .slip, .i, .ib, .q, .qb, .ilfd_locked, .vctrl, .vc1,
    .f_vco
  );

  rnm_refmon u_refmon (.ref_clk, .fb, .out_en, .ref_lost);

  rnm_outgate u_gate_i (.clk(i), .en(out_en), .stop(ref_lost), .clr(~en_ilfd), .out(clk_i));
  rnm_outgate u_gate_ib (.clk(ib), .en(out_en), .stop(ref_lost), .clr(~en_ilfd), .out(clk_ib));
  rnm_outgate u_gate_q (.clk(q), .en(out_en), .stop(ref_lost), .clr(~en_ilfd), .out(clk_q));
  rnm_outgate u_gate_qb (.clk(qb), .en(out_en), .stop(ref_lost), .clr(~en_ilfd), .out(clk_qb));

  // The first 20 assertion failures are reported, so that a broken run keeps a readable log.
  localparam int REPORTS = 20;
  int reported = 0;

  task automatic report(string message);
    if (reported < REPORTS) $error("%s", message);
    else if (reported == REPORTS) $error("further assertion failures of rouqa_model are not reported");
    reported++;
  endtask

  // every control known once reset has been applied; a reduction finds X, since Icarus 13 gave wrong
  // $isunknown results here
  always @(posedge ref_clk)
    if (rst_n === 1'b1 &&
        (^{en_bias, en_vco, en_ilfd, band, dac, icp, msel, cal_sel, cal_en, hold, preset, div_rst,
           pfd_clr, out_en, locked, cal_done, cal_fail} === 1'bx))
      report($sformatf("unknown control: en %b%b%b band %b dac %b icp %b msel %b cal %b%b hold %b preset %b div_rst %b pfd_clr %b out_en %b",
                       en_bias, en_vco, en_ilfd, band, dac, icp, msel, cal_sel, cal_en, hold, preset, div_rst, pfd_clr, out_en));

  // control range once locked, until the reference monitor has flagged a lost reference
  always @(vctrl, locked)
    if (locked === 1'b1 && ref_lost !== 1'b1 && (vctrl < 0.15 || vctrl > vdd - 0.15))
      report($sformatf("vctrl %.4f V is outside the control range 0.15 V to %.3f V while locked", vctrl, vdd - 0.15));

  // outputs gated while unlocked
  always @(posedge clk_i or posedge clk_ib or posedge clk_q or posedge clk_qb)
    if (locked !== 1'b1) report("output edge while the controller is unlocked");
    else if (ilfd_locked !== 1'b1) report("output edge while the ILFD is unlocked");

endmodule
