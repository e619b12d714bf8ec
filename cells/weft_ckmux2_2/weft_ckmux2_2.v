// weft_ckmux2_2 functional model
`timescale 1ns/1ps
`celldefine

module weft_ckmux2_2 (X, A0, A1, S);

	output X;
	input A0, A1, S;

	// Function
	// With S unknown and both data inputs equal, ?: still resolves X, as the kit's mux primitive does.
	assign X = S ? A1 : A0;

endmodule

`endcelldefine
