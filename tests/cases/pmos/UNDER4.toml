# Four nets, X0 to X3, run from the left loads past the PMOS to the right ones, so all
# four tracks of the channel must pass under it. 0.74 um fingers leave four, 1.0 um three.
name = "UNDER4"
kind = "cml"
ports = ["VBN", "VDD", "VSS"]
inputs = []

[[device]]
name = "T"
type = "nmos"
w = 2.0
l = 2.0
d = "X3"
g = "VBN"
s = "VSS"

[[device]]
name = "RL0"
type = "rppd"
w = 0.5
l = 2.0
a = "VDD"
b = "X0"

[[device]]
name = "RL1"
type = "rppd"
w = 0.5
l = 2.0
a = "VDD"
b = "X1"

[[device]]
name = "RL2"
type = "rppd"
w = 0.5
l = 2.0
a = "VDD"
b = "X2"

[[device]]
name = "RL3"
type = "rppd"
w = 0.5
l = 2.0
a = "VDD"
b = "X3"

[[device]]
name = "P"
type = "pmos"
w = 0.74
l = 0.13
d = "X0"
g = "X1"
s = "VDD"

[[device]]
name = "RR0"
type = "rppd"
w = 0.5
l = 2.0
a = "VDD"
b = "X0"

[[device]]
name = "RR1"
type = "rppd"
w = 0.5
l = 2.0
a = "VDD"
b = "X1"

[[device]]
name = "RR2"
type = "rppd"
w = 0.5
l = 2.0
a = "VDD"
b = "X2"

[[device]]
name = "RR3"
type = "rppd"
w = 0.5
l = 2.0
a = "VDD"
b = "X3"
