# Two stages on one tail: the second stage's gate is the first stage's output, a net of no port.
name = "INGATE"
kind = "cml"
ports = ["A", "Y", "VBN", "VDD", "VSS"]
inputs = ["A"]
outputs = ["Y"]
function = "Y = A"

[[device]]
name = "MA"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
d = "MID"
g = "A"
s = "TAIL"

[[device]]
name = "T"
type = "nmos"
w = 2.0
l = 2.0
fingers = 2
d = "TAIL"
g = "VBN"
s = "VSS"

[[device]]
name = "MB"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
d = "Y"
g = "MID"
s = "TAIL"

[[device]]
name = "RA"
type = "rppd"
w = 0.5
l = 3.0
segments = 4
a = "VDD"
b = "MID"

[[device]]
name = "RB"
type = "rppd"
w = 0.5
l = 3.0
segments = 4
a = "VDD"
b = "Y"
