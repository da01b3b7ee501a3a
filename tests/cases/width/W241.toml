# A long rppd load that sets the width: 241 sites with the row template's bound at 240.
name = "W241"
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
l = 113.4
a = "VDD"
b = "X"
