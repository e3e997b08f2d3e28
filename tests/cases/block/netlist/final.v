module oc_syncgen (clk,
    rst_n,
    q);
 input clk;
 input rst_n;
 output q;

 wire d;
 wire r;
 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;

 sg13g2_tiehi _1_ (.L_HI(d));
 sg13g2_buf_1 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_1 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sg13g2_buf_1 clkload0 (.A(clknet_1_0__leaf_clk));
 oc_tspc_dffr_1 u_a (.D(d),
    .CLK(clknet_1_0__leaf_clk),
    .RESET_B(rst_n),
    .Q(r));
 oc_tspc_dffr_1 u_b (.D(r),
    .CLK(clknet_0_clk),
    .RESET_B(rst_n),
    .Q(q));
endmodule
