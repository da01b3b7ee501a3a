# X and Z both reach the PMOS, from opposite sides, so both run under it
# on two tracks; a PMOS that leaves one track under it cannot be routed.
name = "PCROSS"
kind = "cml"
ports = ["A", "B", "VBN", "VDD", "VSS"]
inputs = ["A", "B"]

[[device]]
name = "MZ"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
d = "Z"
g = "B"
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
name = "MX"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
d = "X"
g = "A"
s = "TAIL"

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
w = 1.0
l = 0.13
fingers = 2
d = "X"
g = "Z"
s = "VDD"

[[device]]
name = "RZ"
type = "rppd"
w = 0.5
l = 3.0
segments = 2
a = "VDD"
b = "Z"
