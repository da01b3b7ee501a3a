* Majority of three: three pairs, each on its own two-unit tail, summing into one pair of loads
.SUBCKT MAJ3 X0P X0N X1P X1N X2P X2N CP CN VBN VDD VSS
*.PININFO X0P:I X0N:I X1P:I X1N:I X2P:I X2N:I CP:O CN:O VBN:I VDD:B VSS:B
XT01 TAIL0 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT02 TAIL0 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT11 TAIL1 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT12 TAIL1 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT21 TAIL2 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT22 TAIL2 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XSP0 CN X0P TAIL0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSN0 CP X0N TAIL0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSP1 CN X1P TAIL1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSN1 CP X1N TAIL1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSP2 CN X2P TAIL2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSN2 CP X2N TAIL2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
RLN1 VDD LN1 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
RLN2 LN1 LN2 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
RLN3 LN2 LN3 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
RLN4 LN3 CN 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
RLP1 VDD LP1 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
RLP2 LP1 LP2 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
RLP3 LP2 LP3 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
RLP4 LP3 CP 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
.ENDS
