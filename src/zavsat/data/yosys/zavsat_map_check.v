// A few gates of logic, a flop with an asynchronous active-low reset, a transparent-high
// latch, and a register with a clock enable: Yosys must map it onto a library that Zavsat
// wrote, and onto nothing else (dfflibmap takes the flop and the latch, clockgate puts the
// library's integrated clock gate on the enabled register's clock).
module zavsat_map_check (
  input  wire       clk,
  input  wire       rst_n,
  input  wire       a,
  input  wire       b,
  input  wire       c,
  input  wire       g,
  input  wire       en,
  output reg        q,
  output reg        l,
  output reg  [1:0] r
);
  wire x = ~(a & b) ^ (c | a);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0;
    else        q <= x;
  always_latch
    if (g) l = x;
  always @(posedge clk or negedge rst_n)
    if (!rst_n)  r <= 2'b00;
    else if (en) r <= {r[0], x};
endmodule
