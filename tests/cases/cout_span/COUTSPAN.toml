# CM42_COUT's form with 2I input pairs and 4I stages: the crossed summing pair
# swaps tracks at the centre of its own span, and both restoring stages sit to
# its right.
name = "COUTSPAN"
kind = "cml"
ports = ["X0P", "X0N", "X1P", "X1N", "X2P", "X2N", "CP", "CN", "VBN", "VDD", "VSS"]
inputs = ["X0P", "X0N", "X1P", "X1N", "X2P", "X2N"]
outputs = ["CP", "CN"]
function = "CP = X0P & X1P | X0P & X2P | X1P & X2P"

# input pairs, each about its own tail
[[device]]
name = "SP0"
type = "nmos"
w = 2.0
l = 0.13
fingers = 1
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
w = 2.0
l = 0.13
fingers = 1
start = "source"
d = "SP"
g = "X0N"
s = "TAIL0"

[[device]]
name = "SP1"
type = "nmos"
w = 2.0
l = 0.13
fingers = 1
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
w = 2.0
l = 0.13
fingers = 1
start = "source"
d = "SP"
g = "X1N"
s = "TAIL1"

[[device]]
name = "SP2"
type = "nmos"
w = 2.0
l = 0.13
fingers = 1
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
w = 2.0
l = 0.13
fingers = 1
start = "source"
d = "SP"
g = "X2N"
s = "TAIL2"

# first restoring stage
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

# second restoring stage
[[device]]
name = "RD"
type = "nmos"
w = 2.0
l = 0.13
fingers = 2
start = "source"
d = "CP"
g = "QN"
s = "TAIL4"

[[device]]
name = "T4"
type = "nmos"
w = 2.0
l = 2.0
fingers = 4
d = "TAIL4"
g = "VBN"
s = "VSS"

[[device]]
name = "RC"
type = "nmos"
w = 2.0
l = 0.13
fingers = 2
start = "source"
d = "CN"
g = "QP"
s = "TAIL4"

# loads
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

[[device]]
name = "LCP"
type = "rppd"
w = 0.5
l = 3.43
segments = 4
a = "VDD"
b = "CP"

[[device]]
name = "LCN"
type = "rppd"
w = 0.5
l = 3.43
segments = 4
a = "VDD"
b = "CN"

[symmetry]
crossed = [["SP", "SN"]]
crossed_at = "span"
local = [
    { pair = ["LSP", "LSN"], about = "T1" },
    { pair = ["RD", "RC"], about = "T4", centred_nets = ["TAIL4"], nets = [["QN", "QP"], ["CP", "CN"]] },
    { pair = ["SP0", "SN0"], about = "T0", centred_nets = ["TAIL0"], nets = [["X0P", "X0N"]] },
    { pair = ["SP1", "SN1"], about = "T1", centred_nets = ["TAIL1"], nets = [["X1P", "X1N"]] },
    { pair = ["SP2", "SN2"], about = "T2", centred_nets = ["TAIL2"], nets = [["X2P", "X2N"]] },
    { pair = ["RA", "RB"], about = "T3", centred_nets = ["TAIL3"], nets = [["QN", "QP"]] },
    { pair = ["LCP", "LCN"], about = "T4", nets = [["CP", "CN"]] },
    { pair = ["LQN", "LQP"], about = "T3", nets = [["QN", "QP"]] },
]

[[bound]]
nets = ["SP", "SN"]
devices = ["SP0", "SN0", "SP1", "SN1", "SP2", "SN2", "RA", "RB"]
