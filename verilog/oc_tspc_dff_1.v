// oc_tspc_dff_1: positive-edge D flip-flop, true single-phase clock (TSPC), drive 1.
// Function only, in the form of the kit's sg13g2_stdcell.v (no supply ports).
// Delays, setup and hold come as a specify block from the typical Liberty once
// the characterisation exists (a later issue); until then every delay is zero.
`timescale 1ns/10ps
`celldefine
//*****************************************************************
//   module name      : oc_tspc_dff_1
//   cell_description : Posedge D-Flip-Flop, TSPC, no reset
//*****************************************************************

module oc_tspc_dff_1 (D, CLK, Q);

	output Q;
	input D, CLK;

	// Function
	reg int_IQ;

	always @(posedge CLK)
		int_IQ <= D;

	buf (Q, int_IQ);

endmodule
`endcelldefine
