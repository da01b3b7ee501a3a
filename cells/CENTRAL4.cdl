* The four central cells abutted in one row. BIASREF's VBN reaches the others
* along the bias line alone; no signal is joined inside the slice.
.SUBCKT CENTRAL4 IREF0 AP0 AN0 YP0 YN0 X0P0 X0N0 X1P0 X1N0 X2P0 X2N0 CP0 CN0 AP1 AN1 Y0 VBN VDD VSS
*.PININFO IREF0:B AP0:I AN0:I YP0:O YN0:O X0P0:I X0N0:I X1P0:I X1N0:I X2P0:I X2N0:I CP0:O CN0:O AP1:I AN1:I Y0:O VBN:B VDD:B VSS:B
XB0 IREF0 VBN VDD VSS BIASREF
XD0 AP0 AN0 YP0 YN0 VBN VDD VSS DLY1
XC0 X0P0 X0N0 X1P0 X1N0 X2P0 X2N0 CP0 CN0 VBN VDD VSS CM42_COUT
XM0 AP1 AN1 Y0 VBN VDD VSS CM2CMOS
.ENDS
