// A few gates of logic and a flop with an asynchronous active-low reset:
// Yosys must map it onto a library that Zavsat wrote, and onto nothing else.
module zavsat_map_check (
  input  wire clk,
  input  wire rst_n,
  input  wire a,
  input  wire b,
  input  wire c,
  output reg  q
);
  wire x = ~(a & b) ^ (c | a);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else        q <= x;
endmodule
