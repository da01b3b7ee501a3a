* Majority of three in current mode: three 5I input pairs into 2.56 kOhm summing
* loads, then an 8I and a 6I restoring stage
.SUBCKT CM42_COUT X0P X0N X1P X1N X2P X2N CP CN VBN VDD VSS
*.PININFO X0P:I X0N:I X1P:I X1N:I X2P:I X2N:I CP:O CN:O VBN:I VDD:B VSS:B

* input pair 0, five unit tail devices and switches of 2 x 2 um
XT0A TAIL0 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT0B TAIL0 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT0C TAIL0 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT0D TAIL0 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT0E TAIL0 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XSP0A SN X0P TAIL0 VSS sg13_lv_nmos w=2u l=0.16u ng=1
XSP0B SN X0P TAIL0 VSS sg13_lv_nmos w=2u l=0.16u ng=1
XSN0A SP X0N TAIL0 VSS sg13_lv_nmos w=2u l=0.16u ng=1
XSN0B SP X0N TAIL0 VSS sg13_lv_nmos w=2u l=0.16u ng=1

* input pair 1, five unit tail devices and switches of 2 x 2 um
XT1A TAIL1 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT1B TAIL1 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT1C TAIL1 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT1D TAIL1 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT1E TAIL1 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XSP1A SN X1P TAIL1 VSS sg13_lv_nmos w=2u l=0.16u ng=1
XSP1B SN X1P TAIL1 VSS sg13_lv_nmos w=2u l=0.16u ng=1
XSN1A SP X1N TAIL1 VSS sg13_lv_nmos w=2u l=0.16u ng=1
XSN1B SP X1N TAIL1 VSS sg13_lv_nmos w=2u l=0.16u ng=1

* input pair 2, five unit tail devices and switches of 2 x 2 um
XT2A TAIL2 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT2B TAIL2 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT2C TAIL2 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT2D TAIL2 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT2E TAIL2 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XSP2A SN X2P TAIL2 VSS sg13_lv_nmos w=2u l=0.16u ng=1
XSP2B SN X2P TAIL2 VSS sg13_lv_nmos w=2u l=0.16u ng=1
XSN2A SP X2N TAIL2 VSS sg13_lv_nmos w=2u l=0.16u ng=1
XSN2B SP X2N TAIL2 VSS sg13_lv_nmos w=2u l=0.16u ng=1

* summing loads, four rppd segments each
RLSP1 VDD LSP1 640 $SUB=VDD $[rppd] m=1 l=0.96u w=500n ps=180n trise=0.0 b=0
RLSP2 LSP1 LSP2 640 $SUB=VDD $[rppd] m=1 l=0.96u w=500n ps=180n trise=0.0 b=0
RLSP3 LSP2 LSP3 640 $SUB=VDD $[rppd] m=1 l=0.96u w=500n ps=180n trise=0.0 b=0
RLSP4 LSP3 SP 640 $SUB=VDD $[rppd] m=1 l=0.96u w=500n ps=180n trise=0.0 b=0
RLSN1 VDD LSN1 640 $SUB=VDD $[rppd] m=1 l=0.96u w=500n ps=180n trise=0.0 b=0
RLSN2 LSN1 LSN2 640 $SUB=VDD $[rppd] m=1 l=0.96u w=500n ps=180n trise=0.0 b=0
RLSN3 LSN2 LSN3 640 $SUB=VDD $[rppd] m=1 l=0.96u w=500n ps=180n trise=0.0 b=0
RLSN4 LSN3 SN 640 $SUB=VDD $[rppd] m=1 l=0.96u w=500n ps=180n trise=0.0 b=0

* first restoring stage, eight unit tail devices and switches of 2 x 2 um, L 0.16 um
XT3A TAIL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT3B TAIL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT3C TAIL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT3D TAIL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT3E TAIL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT3F TAIL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT3G TAIL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT3H TAIL3 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XR3PA QN SP TAIL3 VSS sg13_lv_nmos w=2u l=0.16u ng=1
XR3PB QN SP TAIL3 VSS sg13_lv_nmos w=2u l=0.16u ng=1
XR3NA QP SN TAIL3 VSS sg13_lv_nmos w=2u l=0.16u ng=1
XR3NB QP SN TAIL3 VSS sg13_lv_nmos w=2u l=0.16u ng=1

* second restoring stage, six unit tail devices and switches of 2 x 1.5 um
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

* restoring loads, 4.72 and 5.1 kOhm
RLQN1 VDD LQN1 1.18K $SUB=VDD $[rppd] m=1 l=2.0u w=500n ps=180n trise=0.0 b=0
RLQN2 LQN1 LQN2 1.18K $SUB=VDD $[rppd] m=1 l=2.0u w=500n ps=180n trise=0.0 b=0
RLQN3 LQN2 LQN3 1.18K $SUB=VDD $[rppd] m=1 l=2.0u w=500n ps=180n trise=0.0 b=0
RLQN4 LQN3 QN 1.18K $SUB=VDD $[rppd] m=1 l=2.0u w=500n ps=180n trise=0.0 b=0
RLQP1 VDD LQP1 1.18K $SUB=VDD $[rppd] m=1 l=2.0u w=500n ps=180n trise=0.0 b=0
RLQP2 LQP1 LQP2 1.18K $SUB=VDD $[rppd] m=1 l=2.0u w=500n ps=180n trise=0.0 b=0
RLQP3 LQP2 LQP3 1.18K $SUB=VDD $[rppd] m=1 l=2.0u w=500n ps=180n trise=0.0 b=0
RLQP4 LQP3 QP 1.18K $SUB=VDD $[rppd] m=1 l=2.0u w=500n ps=180n trise=0.0 b=0
RLCN1 VDD LCN1 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLCN2 LCN1 LCN2 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLCN3 LCN2 LCN3 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLCN4 LCN3 CN 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLCP1 VDD LCP1 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLCP2 LCP1 LCP2 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLCP3 LCP2 LCP3 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
RLCP4 LCP3 CP 1.28K $SUB=VDD $[rppd] m=1 l=2.2u w=500n ps=180n trise=0.0 b=0
.ENDS
