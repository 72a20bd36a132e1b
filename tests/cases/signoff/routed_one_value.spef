*SPEF "ieee 1481-1999"
*DESIGN "zavsat_path"
*DATE "20:43:43 Wednesday December 16, 2026"
*VENDOR "The OpenROAD Project"
*PROGRAM "OpenROAD"
*VERSION "26Q2"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 b
*2 clk
*3 d
*4 n_d2
*5 n_q1
*6 q
*7 rst_n
*10 clknet_0_clk
*11 clknet_1_0__leaf_clk
*12 clknet_1_1__leaf_clk
*13 ff1
*14 ff2
*15 u_nand
*16 clkbuf_0_clk
*17 clkbuf_1_0__f_clk
*18 clkbuf_1_1__f_clk
*19 FILLER_0_0
*20 FILLER_0_2

*PORTS
b I
clk I
d I
q O
rst_n I

*D_NET *1 0.00597461
*CONN
*P b I
*I *15:B I *D sg13g2_nand2_1
*CAP
1 b 0.0029873
2 *15:B 0.0029873
3 *15:B *15:A 0
*RES
1 b *15:B 49.7594 
*END

*D_NET *4 0.000636284
*CONN
*I *14:D I *D sg13g2_dfrbp_1
*I *15:Y O *D sg13g2_nand2_1
*CAP
1 *14:D 0.000233862
2 *15:Y 0.000233861
3 *14:D *15:A 0.000168562
4 *14:D *10:11 0
*RES
1 *15:Y *14:D 42.3452 
*END
