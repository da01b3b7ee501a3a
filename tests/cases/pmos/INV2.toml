# Two inverters in series. A is a port on both gates of the first, so its NMOS
# gate is reached from the channel; MID drives both gates of the second.
name = "INV2"
kind = "cml"
ports = ["A", "Y", "VBN", "VDD", "VSS"]
inputs = ["A"]
outputs = ["Y"]
function = "Y = A"

[[device]]
name = "N1"
type = "nmos"
w = 0.74
l = 0.13
d = "MID"
g = "A"
s = "VSS"

[[device]]
name = "N2"
type = "nmos"
w = 0.74
l = 0.13
d = "Y"
g = "MID"
s = "VSS"

[[device]]
name = "P1"
type = "pmos"
w = 1.0
l = 0.13
d = "MID"
g = "A"
s = "VDD"

[[device]]
name = "P2"
type = "pmos"
w = 1.0
l = 0.13
d = "Y"
g = "MID"
s = "VDD"
