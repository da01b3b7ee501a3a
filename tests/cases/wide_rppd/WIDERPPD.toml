# A two-row load 0.6 um wide: the rows' pitch is drawn for Rppd_a alone.
name = "WIDERPPD"
kind = "cml"
ports = ["VBN", "VDD", "VSS"]

[[device]]
name = "M"
type = "nmos"
w = 1.0
l = 0.13
fingers = 1
d = "X"
g = "VBN"
s = "VSS"

[[device]]
name = "R"
type = "rppd"
w = 0.6
l = 3.43
segments = 4
a = "VDD"
b = "X"
