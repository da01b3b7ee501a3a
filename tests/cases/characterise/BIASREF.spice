* BIASREF, the unit tail device diode-connected through an rppd with a dummy on each side, in the form of signoff extract
.subckt BIASREF IREF VBN VDD VSS
X0 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u
X1 IREF VBN VSS VSS sg13_lv_nmos w=2u l=2u
X2 VSS VSS IREF VSS sg13_lv_nmos w=2u l=2u
X3 IREF VBN VDD rppd l=2u w=0.5u
.ends
