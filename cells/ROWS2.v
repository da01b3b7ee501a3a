`timescale 1ns/10ps
`celldefine
module ROWS2 (AP0, AN0, YP0, YN0, AP1, AN1, YP1, YN1, IREF0, IREF1, VBN, VDD, VSS);

	output YP0, YN0, YP1, YN1;
	input AP0, AN0, AP1, AN1;
	input IREF0, IREF1, VBN;
	inout VDD, VSS;

	// two buffers, one in each DLY1

	assign YP0 = AP0;
	assign YN0 = AN0;
	assign YP1 = AP1;
	assign YN1 = AN1;

endmodule
`endcelldefine
