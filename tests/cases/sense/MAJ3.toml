# the grammar and code count of CM42_COUT, on a simple summing schematic
name = "MAJ3"
kind = "cml"
ports = ["X0P", "X0N", "X1P", "X1N", "X2P", "X2N", "CP", "CN", "VBN", "VDD", "VSS"]
inputs = ["X0P", "X0N", "X1P", "X1N", "X2P", "X2N"]
outputs = ["CP", "CN"]
function = "CP = X0P & X1P | X0P & X2P | X1P & X2P"
