# A port on the gates of two NMOS: one trunk joins them, the router places its pin.
name = "TWO"
kind = "cml"
ports = ["A", "Y", "Z", "VBN", "VDD", "VSS"]
inputs = ["A"]
outputs = ["Y", "Z"]
function = "Y = A; Z = A"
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
g = "A"
s = "VSS"
[[device]]
name = "RY"
type = "rppd"
w = 0.5
l = 3.0
a = "VDD"
b = "Y"
[[device]]
name = "RZ"
type = "rppd"
w = 0.5
l = 3.0
a = "VDD"
b = "Z"
