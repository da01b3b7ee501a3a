* Majority of three in current mode: three 4I input pairs into 3.2 kOhm summing
* loads, then two 6I restoring stages with 5.1 kOhm loads
.SUBCKT CM42_COUT X0P X0N X1P X1N X2P X2N CP CN VBN VDD VSS
*.PININFO X0P:I X0N:I X1P:I X1N:I X2P:I X2N:I CP:O CN:O VBN:I VDD:B VSS:B

* input pair 0, four unit tail devices
XT0A TAIL0 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT0B TAIL0 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT0C TAIL0 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT0D TAIL0 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XSP0 SN X0P TAIL0 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSN0 SP X0N TAIL0 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* input pair 1, four unit tail devices
XT1A TAIL1 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT1B TAIL1 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT1C TAIL1 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT1D TAIL1 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XSP1 SN X1P TAIL1 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSN1 SP X1N TAIL1 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* input pair 2, four unit tail devices
XT2A TAIL2 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT2B TAIL2 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT2C TAIL2 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT2D TAIL2 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XSP2 SN X2P TAIL2 VSS sg13_lv_nmos w=2u l=0.13u ng=1
XSN2 SP X2N TAIL2 VSS sg13_lv_nmos w=2u l=0.13u ng=1

* summing loads, four rppd segments each
RLSP1 VDD LSP1 800 $SUB=VDD $[rppd] m=1 l=1.27u w=500n ps=180n trise=0.0 b=0
RLSP2 LSP1 LSP2 800 $SUB=VDD $[rppd] m=1 l=1.27u w=500n ps=180n trise=0.0 b=0
RLSP3 LSP2 LSP3 800 $SUB=VDD $[rppd] m=1 l=1.27u w=500n ps=180n trise=0.0 b=0
RLSP4 LSP3 SP 800 $SUB=VDD $[rppd] m=1 l=1.27u w=500n ps=180n trise=0.0 b=0
RLSN1 VDD LSN1 800 $SUB=VDD $[rppd] m=1 l=1.27u w=500n ps=180n trise=0.0 b=0
RLSN2 LSN1 LSN2 800 $SUB=VDD $[rppd] m=1 l=1.27u w=500n ps=180n trise=0.0 b=0
RLSN3 LSN2 LSN3 800 $SUB=VDD $[rppd] m=1 l=1.27u w=500n ps=180n trise=0.0 b=0
RLSN4 LSN3 SN 800 $SUB=VDD $[rppd] m=1 l=1.27u w=500n ps=180n trise=0.0 b=0

* first restoring stage, six unit tail devices and W 2 x 1.5 um switches
XT3A TAIL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT3B TAIL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT3C TAIL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT3D TAIL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT3E TAIL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT3F TAIL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XR3PA QN SP TAIL3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XR3PB QN SP TAIL3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XR3NA QP SN TAIL3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XR3NB QP SN TAIL3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* second restoring stage, six unit tail devices and W 2 x 1.5 um switches
XT4A TAIL4 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT4B TAIL4 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT4C TAIL4 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT4D TAIL4 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT4E TAIL4 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT4F TAIL4 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XR4PA CN QP TAIL4 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XR4PB CN QP TAIL4 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XR4NA CP QN TAIL4 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XR4NB CP QN TAIL4 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* restoring loads
RLQN1 VDD LQN1 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLQN2 LQN1 LQN2 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLQN3 LQN2 LQN3 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLQN4 LQN3 QN 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLQP1 VDD LQP1 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLQP2 LQP1 LQP2 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLQP3 LQP2 LQP3 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLQP4 LQP3 QP 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLCN1 VDD LCN1 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLCN2 LCN1 LCN2 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLCN3 LCN2 LCN3 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLCN4 LCN3 CN 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLCP1 VDD LCP1 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLCP2 LCP1 LCP2 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLCP3 LCP2 LCP3 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLCP4 LCP3 CP 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
.ENDS
