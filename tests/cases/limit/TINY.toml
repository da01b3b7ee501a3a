name = "TINY"
kind = "cml"
ports = ["AP", "AN", "YP", "YN", "VBN", "VDD", "VSS"]
inputs = ["AP", "AN"]
outputs = ["YP", "YN"]
function = "YP = AP"

[[device]]
name = "SP"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
start = "drain"
d = "YN"
g = "AP"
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
name = "SN"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
start = "drain"
d = "YP"
g = "AN"
s = "TAIL"

[[device]]
name = "RN"
type = "rppd"
w = 0.5
l = 3.43
segments = 4
a = "VDD"
b = "YN"

[[device]]
name = "RP"
type = "rppd"
w = 0.5
l = 3.43
segments = 4
a = "VDD"
b = "YP"

[symmetry]
pairs = [["SP", "SN"], ["RN", "RP"]]
centred = ["T"]
nets = [["AP", "AN"], ["YN", "YP"]]
centred_nets = ["TAIL"]

# far too few resource units for any check
[solver]
rlimit = 10
