// Reference watchdog
//
// A Gray count of ref is sampled on fb falling edges through two flops. While ref runs, consecutive
// samples can repeat only when fb is faster than ref, and then for at most ceil(f_fb / f_ref) samples;
// a slower fb sees a new value every time unless its period reaches 2^WIDTH reference periods. A run of
// RUN_LIMIT repeats therefore means the reference has stopped, and it flips a toggle that the ref domain
// reads as an event once the reference is back.
module rouqa_ref_watchdog #(
  parameter int WIDTH     = 8,
  parameter int RUN_LIMIT = 8
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic fb,
  output logic stall_event
);

  logic [WIDTH-1:0] sample_sync, sample_last;
  logic [$clog2(RUN_LIMIT+1)-1:0] run;
  logic stall_toggle;

  rouqa_gray_sample #(.WIDTH(WIDTH)) u_count (
    .count_clk(ref_clk), .sample_clk(fb), .rst_n(rst_n), .sampled(sample_sync)
  );

  // runs of equal samples, on fb falling edges
  always_ff @(negedge fb or negedge rst_n)
    if (!rst_n) begin
      sample_last  <= '0;
      run          <= '0;
      stall_toggle <= 1'b0;
    end else begin
      sample_last <= sample_sync;
      if (sample_sync != sample_last)
        run <= '0;
      else if (run < RUN_LIMIT[$bits(run)-1:0]) begin
        run <= run + 1'b1;
        if (run == RUN_LIMIT[$bits(run)-1:0] - 1'b1)
          stall_toggle <= ~stall_toggle;
      end
    end

  // back into the ref domain
  logic toggle_sync, toggle_seen;

  rouqa_sync u_sync (.clk(ref_clk), .rst_n(rst_n), .d(stall_toggle), .q(toggle_sync));

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      toggle_seen <= 1'b0;
    else
      toggle_seen <= toggle_sync;

  assign stall_event = toggle_sync ^ toggle_seen;

endmodule
