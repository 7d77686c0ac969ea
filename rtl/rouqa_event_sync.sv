// Toggle on every rising edge of an asynchronous flag, seen as one-cycle pulses in the ref domain
module rouqa_event_sync (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic flag_rst_n,
  input  logic flag,
  output logic event_pulse
);

  logic toggle, toggle_sync, toggle_seen;

  // A flag pulse can be far shorter than a reference period, so it clocks its own toggle.
  always_ff @(posedge flag or negedge flag_rst_n)
    if (!flag_rst_n)
      toggle <= 1'b0;
    else
      toggle <= ~toggle;

  rouqa_sync u_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(toggle), .q(toggle_sync));

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      toggle_seen <= 1'b0;
    else
      toggle_seen <= toggle_sync;

  assign event_pulse = toggle_sync ^ toggle_seen;

endmodule
