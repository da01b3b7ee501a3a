* DLY1 with its tail devices on a model that the kit does not have
.SUBCKT NOMODEL AP AN YP YN VBN VDD VSS
*.PININFO AP:I AN:I YP:O YN:O VBN:I VDD:B VSS:B
* tail, four unit devices
XT1 TAIL VBN VSS VSS nokit_nmos w=2u l=2u ng=1
XT2 TAIL VBN VSS VSS nokit_nmos w=2u l=2u ng=1
XT3 TAIL VBN VSS VSS nokit_nmos w=2u l=2u ng=1
XT4 TAIL VBN VSS VSS nokit_nmos w=2u l=2u ng=1

* switches, two fingers each
XSP1 YN AP TAIL VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XSP2 YN AP TAIL VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XSN1 YP AN TAIL VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XSN2 YP AN TAIL VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* loads, four equal rppd segments each
RLN1 VDD LN1 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
RLN2 LN1 LN2 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
RLN3 LN2 LN3 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
RLN4 LN3 YN 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
RLP1 VDD LP1 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
RLP2 LP1 LP2 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
RLP3 LP2 LP3 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
RLP4 LP3 YP 1.9K $SUB=VDD $[rppd] m=1 l=3.43u w=500n ps=180n trise=0.0 b=0
.ENDS
