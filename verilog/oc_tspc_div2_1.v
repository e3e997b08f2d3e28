// TSPC divide-by-two model, zero delay until the Liberty's specify block is added.
`timescale 1ns/10ps
`celldefine
module oc_tspc_div2_1 (CLK, Q);

	output Q;
	input CLK;

	reg int_IQ;

	// Power-up state must match signoff's start (QB = vdd in signoff/central.toml, so Q = 0).
	initial int_IQ = 1'b0;

	always @(posedge CLK)
		int_IQ <= ~int_IQ;

	buf (Q, int_IQ);

endmodule
`endcelldefine
