* CML to CMOS: a pre-stage at half swing into a pair with a PMOS mirror load, then one inverter
* from the mirror's output OUT to Y
.SUBCKT CM2CMOS AP AN Y VBN VDD VSS
*.PININFO AP:I AN:I Y:O VBN:I VDD:B VSS:B
* pre-stage tail, twenty unit devices
XPT1 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT2 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT3 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT4 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT5 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT6 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT7 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT8 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT9 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT10 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT11 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT12 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT13 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT14 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT15 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT16 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT17 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT18 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT19 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XPT20 PTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* pre-stage switches and loads, half the standard swing
XPSP1 PN AP PTAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPSP2 PN AP PTAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPSN1 PP AN PTAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XPSN2 PP AN PTAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1
RPN VDD PN 1.0K $SUB=VDD $[rppd] m=1 l=1.7u w=500n ps=180n trise=0.0 b=0
RPP VDD PP 1.0K $SUB=VDD $[rppd] m=1 l=1.7u w=500n ps=180n trise=0.0 b=0

* converter tail, twelve unit devices
XCT1 CTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XCT2 CTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XCT3 CTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XCT4 CTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XCT5 CTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XCT6 CTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XCT7 CTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XCT8 CTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XCT9 CTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XCT10 CTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XCT11 CTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XCT12 CTAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* converter switches: the diode side on PN, the output side on PP
XCSD1 D PN CTAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCSD2 D PN CTAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCSD3 D PN CTAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCSD4 D PN CTAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCSO1 OUT PP CTAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCSO2 OUT PP CTAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCSO3 OUT PP CTAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCSO4 OUT PP CTAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1

* PMOS mirror, diode and output side by side
XMD1 D D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMD2 D D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMD3 D D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMD4 D D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMC1 OUT D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMC2 OUT D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMC3 OUT D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMC4 OUT D VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* inverter, OUT to Y
XIN Y OUT VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XIP1 Y OUT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIP2 Y OUT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ENDS
