// oc_tspc_div2_1: divide-by-two, true single-phase clock (TSPC), drive 1:
// Q toggles on each rising CLK. It has no reset.
// Function only, in the form of the kit's sg13g2_stdcell.v (no supply ports).
// Delays come as a specify block from the typical Liberty once the
// characterisation exists (a later issue); until then every delay is zero.
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   module name      : oc_tspc_div2_1
//   cell_description : Posedge Divide-by-Two, TSPC, no reset
//*****************************************************************

module oc_tspc_div2_1 (CLK, Q);

	output Q;
	input CLK;

	// Function
	reg int_IQ;

	// Power-up state: signoff's `start` (signoff/central.toml) sets the
	// schematic's QB to VDD, so Q = 0, and signoff takes this initial value
	// as that same state.
	initial int_IQ = 1'b0;

	always @(posedge CLK)
		int_IQ <= ~int_IQ;

	buf (Q, int_IQ);

endmodule
`endcelldefine
