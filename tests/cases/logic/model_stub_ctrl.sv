// Stand-in controller for the assertion tests of rouqa_model: +mode= picks what its outputs hold

module rouqa_ctrl #(parameter int DAC_BITS = 6) (
  input  logic                ref_clk,
  input  logic                rst_n,
  input  logic                fb,
  input  logic                slip,
  input  logic                ref_lost,
  input  logic [3:0]          reg_addr,
  input  logic                reg_write,
  input  logic [15:0]         reg_wdata,
  output logic [15:0]         reg_rdata,
  output logic                en_bias, en_vco, en_ilfd,
  output logic [3:0]          band,
  output logic [DAC_BITS-1:0] dac,
  output logic [3:0]          icp,
  output logic [1:0]          msel,
  output logic                cal_sel, cal_en,
  output logic                hold, preset,
  output logic                div_rst,
  output logic                pfd_clr,
  output logic                out_en,
  output logic                locked, cal_done, cal_fail
);

  string mode;

  // VCO held at vmid in band 6 (6.16 GHz, so fb stays below the reference rate), ILFD locked at code 14,
  // outputs open
  initial begin
    if (!$value$plusargs("mode=%s", mode)) mode = "clean";
    reg_rdata = 0;
    {en_bias, en_vco, en_ilfd} = 3'b111;
    band = 6;
    dac = 14;
    icp = 3;
    msel = 2;
    {cal_sel, cal_en, hold, preset, div_rst, pfd_clr} = 6'b001101;
    {out_en, locked, cal_done, cal_fail} = 4'b1110;
    if (mode == "unlocked") locked = 0;
    if (mode == "ilfd_unlocked") dac = 63;
    if (mode == "unknown") begin
      band = 4'bx;
      out_en = 0;
    end
    if (mode == "range") preset = 0;
  end

endmodule
