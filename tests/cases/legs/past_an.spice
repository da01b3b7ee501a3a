* LEGS with AN 2.010 % over AP, the other pairs equal
.subckt LEGS AP AN YP YN VBN VDD VSS
X0 tail VBN VSS VSS sg13_lv_nmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=2u pre_layout=0
X1 sn AP tail VSS sg13_lv_nmos ad=0.8p pd=2.8u as=1.1p ps=5.1u w=2u l=0.16u pre_layout=0
X2 sp AN tail VSS sg13_lv_nmos ad=0.8p pd=2.8u as=1.1p ps=5.1u w=2u l=0.16u pre_layout=0
X3 YN sp VSS VSS sg13_lv_nmos ad=0.8p pd=2.8u as=1.1p ps=5.1u w=2u l=0.16u pre_layout=0
X4 YP sn VSS VSS sg13_lv_nmos ad=0.8p pd=2.8u as=1.1p ps=5.1u w=2u l=0.16u pre_layout=0
X5 VDD sp VDD rppd l=0.96u w=0.5u
X6 VDD sn VDD rppd l=0.96u w=0.5u
Cw0 AN AP 2e-16
Cw1 AP VSS 8e-16
Cw2 AN VSS 8.203e-16
Cw3 sn sp 3e-16
Cw4 VDD sp 1.7e-15
Cw5 VDD sn 1.7e-15
Cw6 YP tail 1e-15
Cw7 YN tail 1e-15
Cw8 VBN VSS 5e-15
Cw9 VSS tail 1.2e-15
.ends LEGS
