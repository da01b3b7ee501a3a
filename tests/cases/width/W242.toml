# A long rppd load that sets the width: 242 sites with the row template's bound at 240.
name = "W242"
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
w = 0.5
l = 113.88
a = "VDD"
b = "X"
