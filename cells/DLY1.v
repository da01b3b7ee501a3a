`timescale 1ns/10ps
`celldefine
module DLY1 (AP, AN, YP, YN, VBN, VDD, VSS);

	output YP, YN;
	input AP, AN;
	input VBN;
	inout VDD, VSS;

	// Function

	assign YP = AP;
	assign YN = AN;

endmodule
`endcelldefine
