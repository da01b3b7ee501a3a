* BUF, a CML buffer in the form of signoff extract
.subckt BUF AP AN YP YN VBN VDD VSS
X0 tail VBN VSS VSS sg13_lv_nmos w=2u l=2u
X1 tail VBN VSS VSS sg13_lv_nmos w=2u l=2u
X2 tail VBN VSS VSS sg13_lv_nmos w=2u l=2u
X3 tail VBN VSS VSS sg13_lv_nmos w=2u l=2u
X4 YN AP tail VSS sg13_lv_nmos w=1.6u l=0.13u
X5 YP AN tail VSS sg13_lv_nmos w=1.6u l=0.13u
X6 VDD yp_1 VDD rppd l=3.43u w=0.5u
X7 yp_1 yp_2 VDD rppd l=3.43u w=0.5u
X8 yp_2 yp_3 VDD rppd l=3.43u w=0.5u
X9 yp_3 YP VDD rppd l=3.43u w=0.5u
X10 VDD yn_1 VDD rppd l=3.43u w=0.5u
X11 yn_1 yn_2 VDD rppd l=3.43u w=0.5u
X12 yn_2 yn_3 VDD rppd l=3.43u w=0.5u
X13 yn_3 YN VDD rppd l=3.43u w=0.5u
Cw0 YP VSS 1e-15
Cw1 YN VSS 1e-15
.ends
