# A PMOS between two rppd rows: X runs under it from the left load to its gate.
name = "PBESIDE"
kind = "cml"
ports = ["A", "B", "Y", "VBN", "VDD", "VSS"]
inputs = ["A", "B"]
outputs = ["Y"]
function = "Y = A & B"

[[device]]
name = "MA"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
d = "X"
g = "A"
s = "VSS"

[[device]]
name = "MB"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
d = "Y"
g = "B"
s = "VSS"

[[device]]
name = "RX"
type = "rppd"
w = 0.5
l = 3.0
segments = 2
a = "VDD"
b = "X"

[[device]]
name = "P"
type = "pmos"
w = 1.6
l = 0.13
fingers = 2
d = "Y"
g = "X"
s = "VDD"

[[device]]
name = "RY"
type = "rppd"
w = 0.5
l = 3.0
segments = 2
a = "VDD"
b = "Y"
