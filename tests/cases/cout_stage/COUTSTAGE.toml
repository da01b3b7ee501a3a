# CM42_COUT's input stage and first restoring stage: three 2I pairs, each
# mirrored about its own two-unit tail, summing on the crossed pair SP and SN into
# 6 kOhm loads, and a 4I stage beside them whose gates SP and SN reach inside.
name = "COUTSTAGE"
kind = "cml"
ports = ["X0P", "X0N", "X1P", "X1N", "X2P", "X2N", "VBN", "VDD", "VSS"]
inputs = ["X0P", "X0N", "X1P", "X1N", "X2P", "X2N"]

[[device]]
name = "SP0"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
start = "source"
d = "SN"
g = "X0P"
s = "TAIL0"

[[device]]
name = "T0"
type = "nmos"
w = 2.0
l = 2.0
fingers = 2
d = "TAIL0"
g = "VBN"
s = "VSS"

[[device]]
name = "SN0"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
start = "source"
d = "SP"
g = "X0N"
s = "TAIL0"

[[device]]
name = "SP1"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
start = "source"
d = "SN"
g = "X1P"
s = "TAIL1"

[[device]]
name = "T1"
type = "nmos"
w = 2.0
l = 2.0
fingers = 2
d = "TAIL1"
g = "VBN"
s = "VSS"

[[device]]
name = "SN1"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
start = "source"
d = "SP"
g = "X1N"
s = "TAIL1"

[[device]]
name = "SP2"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
start = "source"
d = "SN"
g = "X2P"
s = "TAIL2"

[[device]]
name = "T2"
type = "nmos"
w = 2.0
l = 2.0
fingers = 2
d = "TAIL2"
g = "VBN"
s = "VSS"

[[device]]
name = "SN2"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
start = "source"
d = "SP"
g = "X2N"
s = "TAIL2"

[[device]]
name = "RA"
type = "nmos"
w = 2.0
l = 0.13
fingers = 2
start = "source"
d = "QN"
g = "SP"
s = "TAIL3"

[[device]]
name = "T3"
type = "nmos"
w = 2.0
l = 2.0
fingers = 4
d = "TAIL3"
g = "VBN"
s = "VSS"

[[device]]
name = "RB"
type = "nmos"
w = 2.0
l = 0.13
fingers = 2
start = "source"
d = "QP"
g = "SN"
s = "TAIL3"

[[device]]
name = "LSP"
type = "rppd"
w = 0.5
l = 2.82
segments = 4
a = "VDD"
b = "SP"

[[device]]
name = "LSN"
type = "rppd"
w = 0.5
l = 2.82
segments = 4
a = "VDD"
b = "SN"

[[device]]
name = "LQN"
type = "rppd"
w = 0.5
l = 3.43
segments = 4
a = "VDD"
b = "QN"

[[device]]
name = "LQP"
type = "rppd"
w = 0.5
l = 3.43
segments = 4
a = "VDD"
b = "QP"

[symmetry]
pairs = [["LSP", "LSN"]]
nets = [["X0P", "X0N"], ["X1P", "X1N"], ["X2P", "X2N"]]
crossed = [["SP", "SN"]]
local = [
    { pair = ["SP0", "SN0"], about = "T0", centred_nets = ["TAIL0"] },
    { pair = ["SP1", "SN1"], about = "T1", centred_nets = ["TAIL1"] },
    { pair = ["SP2", "SN2"], about = "T2", centred_nets = ["TAIL2"] },
    { pair = ["RA", "RB"], about = "T3", centred_nets = ["TAIL3"], nets = [["QN", "QP"]] },
    { pair = ["LQN", "LQP"], about = "T3", nets = [["QN", "QP"]] },
]

[[bound]]
nets = ["SP", "SN"]
devices = ["SP0", "SN0", "SP1", "SN1", "SP2", "SN2", "RA", "RB"]
