// Gray count on one clock, read on the falling edge of another through two flops
module rouqa_gray_sample #(parameter int WIDTH = 8) (
  input  logic             count_clk,
  input  logic             sample_clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] sampled
);

  logic [WIDTH-1:0] binary, gray, sample;

  always_ff @(posedge count_clk or negedge rst_n)
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end

  always_ff @(negedge sample_clk or negedge rst_n)
    if (!rst_n) begin
      sample  <= '0;
      sampled <= '0;
    end else begin
      sample  <= gray;
      sampled <= sample;
    end

endmodule
