# A lone PMOS: its drain and gate reach the channel, its source the rail.
name = "PLONE"
kind = "cml"
ports = ["A", "Y", "VBN", "VDD", "VSS"]
inputs = ["A"]
outputs = ["Y"]
function = "Y = !A"

[[device]]
name = "P"
type = "pmos"
w = 1.0
l = 0.13
fingers = 2
d = "Y"
g = "A"
s = "VDD"
