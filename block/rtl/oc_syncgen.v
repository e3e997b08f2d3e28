// Power-clock synchronisation generator: a 2-bit counter, registered one-hot outputs, pulse shrinkers and inverted copies.
module oc_syncgen (
    input  wire clk,   // reference clock, f_ref = 400 MHz
    input  wire rst_n, // asynchronous assert, released on a clock edge
    output wire s0,
    output wire s1,
    output wire s2,
    output wire s3,
    output wire s0n,
    output wire s1n,
    output wire s2n,
    output wire s3n
);

    wire c0, c1;
    wire rst_meta_n, rst_sync_n;
    wire o0, o1, o2, o3;

    // COUNTER
    // Neither stage has a reset, so the counter steps through Table 4.2 from its power-up state.
    oc_tspc_div2_1 u_c0 (.CLK(clk), .Q(c0));
    oc_tspc_dff_1  u_c1 (.D(c1 ^ c0), .CLK(clk), .Q(c1));

    // RESET RELEASE SYNCHRONISER
    oc_tspc_dffr_1 u_rst0 (.D(1'b1),       .CLK(clk), .RESET_B(rst_n), .Q(rst_meta_n));
    oc_tspc_dffr_1 u_rst1 (.D(rst_meta_n), .CLK(clk), .RESET_B(rst_n), .Q(rst_sync_n));

    // ONE-HOT REGISTERS
    // Each loads the decode of the counter's next state, so o_i is high in state i.
    oc_tspc_dffr_1 u_o0 (.D( c1 &  c0), .CLK(clk), .RESET_B(rst_sync_n), .Q(o0));
    oc_tspc_dffr_1 u_o1 (.D(~c1 & ~c0), .CLK(clk), .RESET_B(rst_sync_n), .Q(o1));
    oc_tspc_dffr_1 u_o2 (.D(~c1 &  c0), .CLK(clk), .RESET_B(rst_sync_n), .Q(o2));
    oc_tspc_dffr_1 u_o3 (.D( c1 & ~c0), .CLK(clk), .RESET_B(rst_sync_n), .Q(o3));

    // PULSE SHRINKERS
    oc_pshrink_1 u_s0 (.A(o0), .Y(s0));
    oc_pshrink_1 u_s1 (.A(o1), .Y(s1));
    oc_pshrink_1 u_s2 (.A(o2), .Y(s2));
    oc_pshrink_1 u_s3 (.A(o3), .Y(s3));

    // INVERTED COPIES
    assign s0n = ~s0;
    assign s1n = ~s1;
    assign s2n = ~s2;
    assign s3n = ~s3;

endmodule
