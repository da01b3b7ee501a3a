`timescale 1ns/10ps
`celldefine
module CM2CMOS (AP, AN, Y, VBN, VDD, VSS);

	output Y;
	input AP, AN;
	input VBN;
	inout VDD, VSS;

	// Function

	assign Y = AP;

endmodule
`endcelldefine
