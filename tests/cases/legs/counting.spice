* LEGS in the rc form: pieces of one net, a label joined by Rlabel, ground, and a second subcircuit
* expected AP 1.2 fF, AN 1.2 fF, SP 1.3 fF, SN 1.3 fF, YP 1.0 fF, YN 1.0 fF
.subckt OTHER A B
Cw0 A B 9e-15
.ends OTHER
.subckt LEGS AP AN YP YN VBN VDD VSS
X0 tail VBN VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=2u pre_layout=0
X1 sn AP tail VSS sg13_lv_nmos ad=0.8p pd=2.8u as=1.1p ps=5.1u w=2u l=0.16u pre_layout=0
X2 sp AN tail VSS sg13_lv_nmos ad=0.8p pd=2.8u as=1.1p ps=5.1u w=2u l=0.16u pre_layout=0
X3 YN sp VSS VSS sg13_lv_nmos ad=0.8p pd=2.8u as=1.1p ps=5.1u w=2u l=0.16u pre_layout=0
X4 YP sn VSS VSS sg13_lv_nmos ad=0.8p pd=2.8u as=1.1p ps=5.1u w=2u l=0.16u pre_layout=0
Rw0 AP AP__a_1_2n0 12.5
Rw1 AN AN__a_1_2n0 12.5
Cw0 AP AP__a_1_2n0 1e-15
Cw1 AP__a_1_2n0 VSS 1e-15
Cw2 AN VSS 5e-16
Cw3 AN__a_1_2n0 0 5e-16
Cw4 AN AP 2e-16
Cw5 sn sp 3e-16
Cw6 VDD sp 1e-15
Cw7 VDD sn__a_4_2n1 1e-15
Cw8 YP VSS 1e-15
Cw9 VSS ynlabel 1e-15
Cw10 VBN VSS 5e-15
Rlabel0 ynlabel YN 1
Rfloat0 sn__a_4_2n1 0 1e15
Rsubstrate untied_substrate 0 1m
.ends LEGS
