* BUF as a stand-in for an extracted netlist, of which the spot tests read the ports only
.subckt BUF AP AN YP YN VBN VDD VSS
.ends BUF
