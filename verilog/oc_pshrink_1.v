// Pulse shrinker model: Y is A AND NOT A delayed, one pulse for each rising edge of A.
// LEAD and WIDTH are the typ_1p20V_25C figures lead_ns and tpw_ns of bench pshrink on the
// extracted layout (signoff run signoff/central.toml, spec/values.csv, 2026-12-21), and
// tests/test_pshrink_model.py holds them to each later run.
`timescale 1ns/1ps
`celldefine
module oc_pshrink_1 (A, Y);

	output Y;
	input A;

	parameter real LEAD = 0.111;
	parameter real WIDTH = 1.179;

	wire a_late, a_d;

	// An A pulse shorter than the delay never reaches a_d, so Y then follows A, as the
	// cell's RC node never reaches the squaring inverter's threshold. An unknown A is read
	// as 0, so Y stays 0, and an unknown a_d at power-up is read as 0, the RC node at rest.
	assign #(LEAD) a_late = A;
	assign #(LEAD + WIDTH) a_d = A;
	assign Y = (a_late === 1'b1) && (a_d !== 1'b1);

	specify
		(posedge A => (Y +: A)) = (LEAD, LEAD + WIDTH);
	endspecify

endmodule
`endcelldefine
