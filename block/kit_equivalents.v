// Octick cells rebuilt from sg13g2_stdcell cells alone, for the kit-only synthesis of oc_syncgen.

// DIVIDE-BY-TWO
module oc_tspc_div2_1 (
    input  wire CLK,
    output wire Q
);

    wire q_n;

    sg13g2_dfrbp_1 u_ff (.CLK(CLK), .D(q_n), .RESET_B(1'b1), .Q(Q), .Q_N(q_n));

endmodule

// D FLIP-FLOP
// The kit has no flip-flop without a reset. This one is held out of reset.
module oc_tspc_dff_1 (
    input  wire D,
    input  wire CLK,
    output wire Q
);

    sg13g2_dfrbpq_1 u_ff (.CLK(CLK), .D(D), .RESET_B(1'b1), .Q(Q));

endmodule

// D FLIP-FLOP WITH RESET
module oc_tspc_dffr_1 (
    input  wire D,
    input  wire CLK,
    input  wire RESET_B,
    output wire Q
);

    sg13g2_dfrbpq_1 u_ff (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(Q));

endmodule

// PULSE SHRINKER
// Y = A AND NOT A_d. A tool that reads the delay gates' function sees buffers, so each is kept.
module oc_pshrink_1 (
    input  wire A,
    output wire Y
);

    (* keep *) wire a_1, a_2, a_3, a_d;

    (* keep *) sg13g2_dlygate4sd3_1 u_delay1 (.A(A),   .X(a_1));
    (* keep *) sg13g2_dlygate4sd3_1 u_delay2 (.A(a_1), .X(a_2));
    (* keep *) sg13g2_dlygate4sd3_1 u_delay3 (.A(a_2), .X(a_3));
    (* keep *) sg13g2_dlygate4sd3_1 u_delay4 (.A(a_3), .X(a_d));

    // nor2b_1 is Y = !(A | !B_N), with the delayed copy on A and the input on B_N
    sg13g2_nor2b_1 u_combine (.A(a_d), .B_N(A), .Y(Y));

endmodule
