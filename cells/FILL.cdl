.SUBCKT FILL VBN VDD VSS
*.PININFO VBN:B VDD:B VSS:B
.ENDS
