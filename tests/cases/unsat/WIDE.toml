# Sixty unit fingers need more than the 240 sites a row cell may take.
name = "WIDE"
kind = "cml"
ports = ["VBN", "VDD", "VSS"]

[[device]]
name = "T"
type = "nmos"
w = 2.0
l = 2.0
fingers = 60
d = "TAIL"
g = "VBN"
s = "VSS"

[[device]]
name = "R"
type = "rppd"
w = 0.5
l = 2.0
a = "VDD"
b = "TAIL"
