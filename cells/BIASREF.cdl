.SUBCKT BIASREF IREF VBN VDD VSS
*.PININFO IREF:B VBN:O VDD:B VSS:B
* unit tail device and its dummies, each off between IREF and VSS
XD1 IREF VSS VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XM1 IREF VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XD2 IREF VSS VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* The gate is closed on the drain through a resistor, so that IREF and VBN
* stay two nets for LVS. No DC current flows in it.
RF1 IREF VBN 1.2K $SUB=VDD $[rppd] m=1 l=2u w=500n ps=180n trise=0.0 b=0
.ENDS
