* BIASREF as a stand-in for an extracted netlist, of which the spot tests read the ports only
.subckt BIASREF IREF VBN VDD VSS
.ends BIASREF
