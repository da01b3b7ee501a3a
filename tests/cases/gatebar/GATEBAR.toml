# An input on three fingers with a ground source: the gate bar would cross the ground columns.
name = "GATEBAR"
kind = "cml"
ports = ["A", "Y", "VBN", "VDD", "VSS"]
inputs = ["A"]
outputs = ["Y"]
function = "Y = !A"

[[device]]
name = "M"
type = "nmos"
w = 1.0
l = 0.13
fingers = 3
d = "Y"
g = "A"
s = "VSS"

[[device]]
name = "R"
type = "rppd"
w = 0.5
l = 2.0
a = "VDD"
b = "Y"
