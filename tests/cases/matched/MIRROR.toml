# A pair into a PMOS current mirror: the diode and the output side by side, the output flipped.
name = "MIRROR"
kind = "cml"
ports = ["AP", "AN", "Y", "VBN", "VDD", "VSS"]
inputs = ["AP", "AN"]
outputs = ["Y"]
function = "Y = AP"

[[device]]
name = "SD"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
d = "D"
g = "AN"
s = "TAIL"

[[device]]
name = "T"
type = "nmos"
w = 2.0
l = 2.0
fingers = 4
d = "TAIL"
g = "VBN"
s = "VSS"

[[device]]
name = "SO"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
d = "Y"
g = "AP"
s = "TAIL"

[[device]]
name = "MD"
type = "pmos"
w = 1.0
l = 0.13
fingers = 3
d = "D"
g = "D"
s = "VDD"

[[device]]
name = "MC"
type = "pmos"
w = 1.0
l = 0.13
fingers = 3
d = "Y"
g = "D"
s = "VDD"

[symmetry]
local = [{ pair = ["SD", "SO"], about = "T", centred_nets = ["TAIL"], nets = [["AN", "AP"], ["D", "Y"]] }]
matched = [["MD", "MC"]]
