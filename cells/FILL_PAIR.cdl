* Edge slice: two DLY1 with two FILL between them, abutted in one row
.SUBCKT FILL_PAIR AP0 AN0 YP0 YN0 AP1 AN1 YP1 YN1 VBN VDD VSS
*.PININFO AP0:I AN0:I YP0:O YN0:O AP1:I AN1:I YP1:O YN1:O VBN:I VDD:B VSS:B
XD0 AP0 AN0 YP0 YN0 VBN VDD VSS DLY1
XF0 VBN VDD VSS FILL
XF1 VBN VDD VSS FILL
XD1 AP1 AN1 YP1 YN1 VBN VDD VSS DLY1
.ENDS
