# Two DLY1-like stages in one cell, each mirrored about its own tail: the first
# stage's outputs MN and MP drive the second stage's gates inside the cell. The
# second stage starts with the switch that MN drives, so MN and MP run alike.
name = "CHAIN2"
kind = "cml"
ports = ["AP", "AN", "YP", "YN", "VBN", "VDD", "VSS"]
inputs = ["AP", "AN"]
outputs = ["YP", "YN"]
function = "YP = AP"

[[device]]
name = "SP1"
type = "nmos"
w = 0.8
l = 0.13
fingers = 2
start = "source"
d = "MN"
g = "AP"
s = "TAIL1"

[[device]]
name = "T1"
type = "nmos"
w = 2.0
l = 2.0
fingers = 4
d = "TAIL1"
g = "VBN"
s = "VSS"

[[device]]
name = "SN1"
type = "nmos"
w = 0.8
l = 0.13
fingers = 2
start = "source"
d = "MP"
g = "AN"
s = "TAIL1"

[[device]]
name = "SN2"
type = "nmos"
w = 0.8
l = 0.13
fingers = 2
start = "source"
d = "YP"
g = "MN"
s = "TAIL2"

[[device]]
name = "T2"
type = "nmos"
w = 2.0
l = 2.0
fingers = 4
d = "TAIL2"
g = "VBN"
s = "VSS"

[[device]]
name = "SP2"
type = "nmos"
w = 0.8
l = 0.13
fingers = 2
start = "source"
d = "YN"
g = "MP"
s = "TAIL2"

[[device]]
name = "R1N"
type = "rppd"
w = 0.5
l = 3.43
segments = 4
a = "VDD"
b = "MN"

[[device]]
name = "R1P"
type = "rppd"
w = 0.5
l = 3.43
segments = 4
a = "VDD"
b = "MP"

[[device]]
name = "R2P"
type = "rppd"
w = 0.5
l = 3.43
segments = 4
a = "VDD"
b = "YP"

[[device]]
name = "R2N"
type = "rppd"
w = 0.5
l = 3.43
segments = 4
a = "VDD"
b = "YN"

[symmetry]
nets = [["AP", "AN"]]
local = [
    { pair = ["SP1", "SN1"], about = "T1", centred_nets = ["TAIL1"], nets = [["MN", "MP"]] },
    { pair = ["SN2", "SP2"], about = "T2", centred_nets = ["TAIL2"], nets = [["MN", "MP"], ["YN", "YP"]] },
    { pair = ["R1N", "R1P"], about = "T1", nets = [["MN", "MP"]] },
    { pair = ["R2P", "R2N"], about = "T2", nets = [["YN", "YP"]] },
]
