* Edge slice: two rows sharing the VDD rail, the second mirrored, its cells staggered.
* Each row's bias line is fed by its own BIASREF; the level above joins VBN and VSS.
.SUBCKT ROWS2 AP0 AN0 YP0 YN0 AP1 AN1 YP1 YN1 IREF0 IREF1 VBN VDD VSS
*.PININFO AP0:I AN0:I YP0:O YN0:O AP1:I AN1:I YP1:O YN1:O IREF0:I IREF1:I VBN:B VDD:B VSS:B
* first row
XT0 VBN VDD VSS TAP
XD0 AP0 AN0 YP0 YN0 VBN VDD VSS DLY1
XF0 VBN VDD VSS FILL
XF1 VBN VDD VSS FILL
XB0 IREF0 VBN VDD VSS BIASREF
XT1 VBN VDD VSS TAP
* second row
XF2 VBN VDD VSS FILL
XT2 VBN VDD VSS TAP
XB1 IREF1 VBN VDD VSS BIASREF
XD1 AP1 AN1 YP1 YN1 VBN VDD VSS DLY1
XT3 VBN VDD VSS TAP
XF3 VBN VDD VSS FILL
.ENDS
