`timescale 1ns/10ps
`celldefine
module CM42_COUT (X0P, X0N, X1P, X1N, X2P, X2N, CP, CN, VBN, VDD, VSS);

	output CP, CN;
	input X0P, X0N, X1P, X1N, X2P, X2N;
	input VBN;
	inout VDD, VSS;

	// Function

	assign CP = (X0P & X1P) | (X0P & X2P) | (X1P & X2P);
	assign CN = (X0N & X1N) | (X0N & X2N) | (X1N & X2N);

endmodule
`endcelldefine
