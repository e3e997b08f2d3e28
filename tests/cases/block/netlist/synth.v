module oc_syncgen (clk,
    rst_n,
    q);
 input clk;
 input rst_n;
 output q;

 wire d;
 wire r;

 sg13g2_tiehi _1_ (.L_HI(d));
 oc_tspc_dffr_1 u_a (.D(d),
    .CLK(clk),
    .RESET_B(rst_n),
    .Q(r));
 oc_tspc_dffr_1 u_b (.D(r),
    .CLK(clk),
    .RESET_B(rst_n),
    .Q(q));
endmodule
