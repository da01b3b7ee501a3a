`timescale 1ns/10ps
`celldefine
module CENTRAL4 (IREF0, AP0, AN0, YP0, YN0, X0P0, X0N0, X1P0, X1N0, X2P0, X2N0, CP0, CN0, AP1, AN1, Y0, VBN, VDD, VSS);

	output YP0, YN0, CP0, CN0, Y0;
	input AP0, AN0, X0P0, X0N0, X1P0, X1N0, X2P0, X2N0, AP1, AN1;
	input IREF0, VBN;
	inout VDD, VSS;

	// DLY1
	assign YP0 = AP0;
	assign YN0 = AN0;

	// CM42_COUT
	assign CP0 = (X0P0 & X1P0) | (X0P0 & X2P0) | (X1P0 & X2P0);
	assign CN0 = (X0N0 & X1N0) | (X0N0 & X2N0) | (X1N0 & X2N0);

	// CM2CMOS
	assign Y0 = AP1;

endmodule
`endcelldefine
