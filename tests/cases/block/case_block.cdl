.SUBCKT oc_case_block 04 clknet_0_clk o0 s0 s0n VDD
+ VSS
X_06_ s0n s0 VDD VSS sg13g2_inv_1
Xu_c1 04 clknet_1_0__leaf_clk c1 VDD VSS oc_tspc_dff_1
Xu_s0 o0 s0 VDD VSS oc_pshrink_1
Xclkbuf_1_0__f_clk clknet_1_0__leaf_clk clknet_0_clk VDD VSS
+ sg13g2_buf_1
XFILLER_0_0 VDD VSS sg13g2_decap_8
XFILLER_0_7 VDD VSS sg13g2_fill_1
.ENDS oc_case_block
