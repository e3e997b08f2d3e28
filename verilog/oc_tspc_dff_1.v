// TSPC D flip-flop model, zero delay until the Liberty's specify block is added.
`timescale 1ns/10ps
`celldefine
module oc_tspc_dff_1 (D, CLK, Q);

	output Q;
	input D, CLK;

	reg int_IQ;

	always @(posedge CLK)
		int_IQ <= D;

	buf (Q, int_IQ);

endmodule
`endcelldefine
