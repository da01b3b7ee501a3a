# An inverter whose output port Y also drives an NMOS gate.
name = "KEEP2"
kind = "cml"
ports = ["A", "Y", "Z", "VBN", "VDD", "VSS"]
inputs = ["A"]
outputs = ["Y", "Z"]
function = "Y = !A; Z = A"

[[device]]
name = "N1"
type = "nmos"
w = 0.74
l = 0.13
d = "Y"
g = "A"
s = "VSS"

[[device]]
name = "N2"
type = "nmos"
w = 0.74
l = 0.13
d = "Z"
g = "Y"
s = "VSS"

[[device]]
name = "P1"
type = "pmos"
w = 1.0
l = 0.13
d = "Y"
g = "A"
s = "VDD"


