// Written by OpenROAD from the flow's 1_synth.odb (python3 -m octick.block synth, build/block/1_synth.v), copied as a test case.
module oc_syncgen (clk,
    rst_n,
    s0,
    s0n,
    s1,
    s1n,
    s2,
    s2n,
    s3,
    s3n);
 input clk;
 input rst_n;
 output s0;
 output s0n;
 output s1;
 output s1n;
 output s2;
 output s2n;
 output s3;
 output s3n;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire c0;
 wire c1;
 wire o0;
 wire o1;
 wire o2;
 wire o3;
 wire rst_meta_n;
 wire rst_sync_n;

 sg13g2_inv_1 _06_ (.Y(s0n),
    .A(s0));
 sg13g2_inv_1 _07_ (.Y(s2n),
    .A(s2));
 sg13g2_inv_1 _08_ (.Y(s3n),
    .A(s3));
 sg13g2_and2_1 _09_ (.A(c1),
    .B(c0),
    .X(_00_));
 sg13g2_nor2_1 _10_ (.A(c1),
    .B(c0),
    .Y(_01_));
 sg13g2_nor2b_1 _11_ (.A(c1),
    .B_N(c0),
    .Y(_02_));
 sg13g2_nor2b_1 _12_ (.A(c0),
    .B_N(c1),
    .Y(_03_));
 sg13g2_xor2_1 _13_ (.B(c0),
    .A(c1),
    .X(_04_));
 sg13g2_inv_1 _14_ (.Y(s1n),
    .A(s1));
 sg13g2_tiehi _15_ (.L_HI(_05_));
 oc_tspc_div2_1 u_c0 (.CLK(clk),
    .Q(c0));
 oc_tspc_dff_1 u_c1 (.D(_04_),
    .CLK(clk),
    .Q(c1));
 oc_tspc_dffr_1 u_o0 (.D(_00_),
    .CLK(clk),
    .RESET_B(rst_sync_n),
    .Q(o0));
 oc_tspc_dffr_1 u_o1 (.D(_01_),
    .CLK(clk),
    .RESET_B(rst_sync_n),
    .Q(o1));
 oc_tspc_dffr_1 u_o2 (.D(_02_),
    .CLK(clk),
    .RESET_B(rst_sync_n),
    .Q(o2));
 oc_tspc_dffr_1 u_o3 (.D(_03_),
    .CLK(clk),
    .RESET_B(rst_sync_n),
    .Q(o3));
 oc_tspc_dffr_1 u_rst0 (.D(_05_),
    .CLK(clk),
    .RESET_B(rst_n),
    .Q(rst_meta_n));
 oc_tspc_dffr_1 u_rst1 (.D(rst_meta_n),
    .CLK(clk),
    .RESET_B(rst_n),
    .Q(rst_sync_n));
 oc_pshrink_1 u_s0 (.A(o0),
    .Y(s0));
 oc_pshrink_1 u_s1 (.A(o1),
    .Y(s1));
 oc_pshrink_1 u_s2 (.A(o2),
    .Y(s2));
 oc_pshrink_1 u_s3 (.A(o3),
    .Y(s3));
endmodule
