* CML to CMOS: a 2I pair into diode and cross-coupled PMOS loads, then two
* inverters from the latch node LP to Y
.SUBCKT CM2CMOS AP AN Y VBN VDD VSS
*.PININFO AP:I AN:I Y:O VBN:I VDD:B VSS:B
* tail, two unit devices
XT1 TAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XT2 TAIL VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* switches
XSP LN AP TAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1
XSN LP AN TAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1

* diode loads
XDN LN LN VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1
XDP LP LP VDD VDD sg13_lv_pmos w=0.7u l=0.13u ng=1

* cross-coupled loads, weaker than the diodes so that the tail can flip them
XCN LN LP VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XCP LP LN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* First inverter, LP to YB. Its PMOS is four times its NMOS, which puts the
* threshold above the latch's low level up to the fast corner at 1.32 V.
XI1N YB LP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI1P1 YB LP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XI1P2 YB LP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XI1P3 YB LP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XI1P4 YB LP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* second inverter, YB to Y
XI2N Y YB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XI2P1 Y YB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XI2P2 Y YB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XI2P3 Y YB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ENDS
