// Direct fb harness: the loop's answer to the controls for the long logic cases, without the analog model

`timescale 1ps / 1fs

module logic_fb_harness import rouqa_params::*; #(parameter int DAC_BITS = 6) (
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
  output logic                fb,
  output logic                slip
);

  localparam int ACQUIRE_CYCLES = 24;
  localparam real REF_PS = 2500.0;

  real skew_ps = 0.0;
  real jitter_ps = 0.0;
  real vco_scale = 1.0;
  integer seed = 1;

  real vctrl;           // held control voltage
  real f_vco, f_fb;
  bit  closed, reachable, ilfd_locked, in_lock;
  int  acquired;

  function automatic real band_frequency(real v);
    return vco_frequency(band, v) * vco_scale;
  endfunction

  // Where the loop can take the VCO: the target inside the control range, or the nearer end of it.
  task automatic settle_vctrl();
    real target, low, high, f_low, f_high;
    target = 2.0 * (6 + msel) * 1.0e12 / REF_PS;
    low = 0.15;
    high = vdd - 0.15;
    f_low = band_frequency(low);
    f_high = band_frequency(high);
    reachable = target >= f_low && target <= f_high;
    if (reachable) begin
      for (int k = 0; k < 40; k++) begin
        vctrl = 0.5 * (low + high);
        if (band_frequency(vctrl) < target) low = vctrl;
        else high = vctrl;
      end
    end else begin
      vctrl = target < f_low ? 0.15 : vdd - 0.15;
    end
  endtask

  // fb rate and lock from the controls
  always @(en_bias, en_vco, en_ilfd, band, dac, msel, cal_sel, cal_en, hold, preset, div_rst) begin
    closed = en_bias === 1'b1 && hold === 1'b0 && preset === 1'b0 && div_rst === 1'b0;
    if (preset === 1'b1) vctrl = vmid;
    if (closed) settle_vctrl();
    else reachable = 0;
    f_vco = en_vco === 1'b1 ? band_frequency(vctrl) : 0.0;
    ilfd_locked = en_ilfd === 1'b1 && f_vco / 2.0 >= ilfd_frequency(dac) * (1.0 - ilfd_low) &&
                  f_vco / 2.0 <= ilfd_frequency(dac) * (1.0 + ilfd_high);
    if (cal_sel === 1'b1) f_fb = cal_en === 1'b1 ? f_vco / (2.0 * (6 + msel)) : 0.0;
    else if (en_ilfd !== 1'b1) f_fb = 0.0;
    else if (ilfd_locked) f_fb = f_vco / (2.0 * (6 + msel));
    else f_fb = ilfd_frequency(dac) / (6 + msel);
    if (!(closed && reachable && (cal_sel === 1'b1 || ilfd_locked))) begin
      in_lock = 0;
      acquired = 0;
    end
    // A closed loop out of lock keeps slip high, as the PFD's latched flag does through a steady slip.
    slip = closed && !in_lock;
  end

  initial begin
    load();
    fb = 0;
    slip = 0;
    vctrl = vctrl_start;
    acquired = 0;
    in_lock = 0;
  end

  // locked: one fb pulse on each ref edge, skewed and jittered
  always @(posedge ref_clk)
    if (closed && reachable && (cal_sel === 1'b1 || ilfd_locked) && f_fb > 0.0) begin
      if (acquired < ACQUIRE_CYCLES) begin
        acquired++;
        slip = 1;
      end else begin
        in_lock = 1;
        slip = 0;
      end
    end

  // Each edge is placed one reference period ahead, so an fb edge ahead of its ref edge can be scheduled.
  always @(posedge ref_clk)
    if (in_lock) begin
      real offset;
      offset = REF_PS + skew_ps + jitter_ps * ($random(seed) % 1001) / 1000.0;
      fork
        begin
          #(offset);
          fb = 1;
          #(REF_PS / 2.0);
          fb = 0;
        end
      join_none
    end

  // free-running: fb at f_fb from its own timer, held low by the restart
  always begin
    if (in_lock || div_rst !== 1'b0 || f_fb <= 0.0) begin
      if (!in_lock) fb = 0;
      @(in_lock, div_rst, f_fb);
    end else begin
      #(0.5e12 / f_fb);
      if (!in_lock && div_rst === 1'b0 && f_fb > 0.0) fb = ~fb;
    end
  end

endmodule
