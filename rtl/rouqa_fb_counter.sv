// fb edge count, Gray coded in the fb domain and read in the ref domain
//
// The count advances on every rising fb edge and is sampled on the falling edge of ref, which in lock
// sits half a reference period from every fb edge, so a locked loop reads an exact count. Out of lock the
// Gray code keeps an unlucky sample within one count.
module rouqa_fb_counter #(parameter int WIDTH = 10) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             fb,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] sample_sync;

  function automatic logic [WIDTH-1:0] to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = code[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      value[i] = value[i+1] ^ code[i];
    return value;
  endfunction

  rouqa_gray_sample #(.WIDTH(WIDTH)) u_count (
    .count_clk(fb), .sample_clk(ref_clk), .rst_n(rst_n), .sampled(sample_sync)
  );

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else
      count <= to_binary(sample_sync);

endmodule
