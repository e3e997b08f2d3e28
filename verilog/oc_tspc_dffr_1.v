// TSPC D flip-flop model with asynchronous active-low reset, zero delay until the Liberty's specify block is added.
`timescale 1ns/10ps
`celldefine
module oc_tspc_dffr_1 (D, CLK, RESET_B, Q);

	output Q;
	input D, CLK, RESET_B;

	reg int_IQ;

	always @(posedge CLK or negedge RESET_B)
		if (!RESET_B)
			int_IQ <= 1'b0;
		else
			int_IQ <= D;

	buf (Q, int_IQ);

endmodule
`endcelldefine
