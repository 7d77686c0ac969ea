// PFD slip flag seen in the ref domain: high in every cycle that the flag is high or has risen since
module rouqa_slip_sync (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic slip,
  output logic slip_seen
);

  logic toggle, toggle_sync, toggle_seen, level_sync;

  // A lone slip can be far shorter than a reference period, so it clocks its own toggle. A loop that
  // slips steadily holds the flag high for many cycles, which the level catches.
  always_ff @(posedge slip or negedge rst_n)
    if (!rst_n)
      toggle <= 1'b0;
    else
      toggle <= ~toggle;

  rouqa_sync u_toggle_sync (.clk(ref_clk), .rst_n(rst_n), .d(toggle), .q(toggle_sync));
  rouqa_sync u_level_sync (.clk(ref_clk), .rst_n(rst_n), .d(slip), .q(level_sync));

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      toggle_seen <= 1'b0;
    else
      toggle_seen <= toggle_sync;

  assign slip_seen = (toggle_sync ^ toggle_seen) || level_sync;

endmodule
