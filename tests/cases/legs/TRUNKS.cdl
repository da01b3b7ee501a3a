* two Metal1 trunks, no devices
.subckt TRUNKS A B
.ends TRUNKS
