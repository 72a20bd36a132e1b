module zavsat_path (b,
    clk,
    d,
    q,
    rst_n);
 input b;
 input clk;
 input d;
 output q;
 input rst_n;

 wire n_d2;
 wire n_q1;
 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;

 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_buf_4 clkbuf_1_0__f_clk (.X(clknet_1_0__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_1_1__f_clk (.X(clknet_1_1__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_dfrbp_1 ff1 (.RESET_B(rst_n),
    .D(d),
    .Q(n_q1),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbp_1 ff2 (.RESET_B(rst_n),
    .D(n_d2),
    .Q(q),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_nand2_2 u_nand (.Y(n_d2),
    .A(n_q1),
    .B(b));
endmodule
