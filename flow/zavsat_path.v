// zavsat_path: structural input netlist for the path fixture (no synthesis).
// ff1 -> u_nand -> ff2, all clocked by clk, asynchronous reset rst_n (active low).
module zavsat_path (clk, rst_n, d, b, q);
  input  clk;
  input  rst_n;
  input  d;
  input  b;
  output q;

  wire n_q1;
  wire n_d2;

  sg13g2_dfrbp_1 ff1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(n_q1), .Q_N());
  sg13g2_nand2_1 u_nand (.A(n_q1), .B(b), .Y(n_d2));
  sg13g2_dfrbp_1 ff2 (.CLK(clk), .D(n_d2), .RESET_B(rst_n), .Q(q), .Q_N());
endmodule
