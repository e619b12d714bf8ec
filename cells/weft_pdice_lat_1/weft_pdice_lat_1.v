// weft_pdice_lat_1 functional model
`timescale 1ns/1ps
`celldefine

module weft_pdice_lat_1 (Q, D, CK);

	output Q;
	input D, CK;
	reg state;

	// Function
	// Transparent while CK is high, holds while CK is low; an unknown CK
	// keeps the state only where D already equals it.
	always @(D or CK)
		if (CK === 1'b1)
			state = D;
		else if (CK !== 1'b0 && state !== D)
			state = 1'bx;

	assign Q = state;

endmodule

`endcelldefine
