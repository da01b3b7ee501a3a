# Two input pairs, each mirrored about its own tail, summing on a crossed net pair.
# SUMN's outer terminal is the leftmost, so SUMP's right segment is the long one.
name = "XRIGHT"
kind = "cml"
ports = ["AP0", "AN0", "AP1", "AN1", "SUMP", "SUMN", "VBN", "VDD", "VSS"]
inputs = ["AP0", "AN0", "AP1", "AN1"]

[[device]]
name = "SN0"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
start = "source"
d = "SUMN"
g = "AN0"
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
name = "SP0"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
start = "source"
d = "SUMP"
g = "AP0"
s = "TAIL0"

[[device]]
name = "SN1"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
start = "source"
d = "SUMN"
g = "AN1"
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
name = "SP1"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
start = "source"
d = "SUMP"
g = "AP1"
s = "TAIL1"

[[device]]
name = "RN"
type = "rppd"
w = 0.5
l = 3.0
segments = 4
a = "VDD"
b = "SUMN"

[[device]]
name = "RP"
type = "rppd"
w = 0.5
l = 3.0
segments = 4
a = "VDD"
b = "SUMP"

[symmetry]
pairs = [["RN", "RP"]]
nets = [["AN0", "AP0"], ["AN1", "AP1"]]
crossed = [["SUMP", "SUMN"]]
local = [
    { pair = ["SN0", "SP0"], about = "T0", centred_nets = ["TAIL0"] },
    { pair = ["SN1", "SP1"], about = "T1", centred_nets = ["TAIL1"] },
]

[[bound]]
nets = ["SUMP", "SUMN"]
devices = ["SP0", "SN0", "SP1", "SN1"]
