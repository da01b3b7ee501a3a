# DLY1 with a PMOS on AN only: SN, drawn as SP's mirror, would keep a pin where AN
# must be reached from the channel.
name = "ASYM"
kind = "cml"
ports = ["AP", "AN", "YP", "YN", "Z", "VBN", "VDD", "VSS"]
inputs = ["AP", "AN"]
outputs = ["YP", "YN", "Z"]
function = "YP = AP; Z = AP"

[[device]]
name = "SP"
type = "nmos"
w = 0.8
l = 0.13
fingers = 2
d = "YN"
g = "AP"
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
name = "SN"
type = "nmos"
w = 0.8
l = 0.13
fingers = 2
d = "YP"
g = "AN"
s = "TAIL"

[[device]]
name = "RN"
type = "rppd"
w = 0.5
l = 3.0
a = "VDD"
b = "YN"

[[device]]
name = "RP"
type = "rppd"
w = 0.5
l = 3.0
a = "VDD"
b = "YP"

[[device]]
name = "P"
type = "pmos"
w = 1.0
l = 0.13
d = "Z"
g = "AN"
s = "VDD"

[symmetry]
pairs = [["SP", "SN"], ["RN", "RP"]]
centred = ["T"]
nets = [["AP", "AN"], ["YN", "YP"]]
centred_nets = ["TAIL"]
