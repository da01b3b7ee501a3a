# SUM3L's pairs mirrored about the cell's axis, the summing nets mirrored on one track.
name = "SUM3LPAIRS"
kind = "cml"
ports = ["AP0", "AN0", "AP1", "AN1", "AP2", "AN2", "SUMP", "SUMN", "VBN", "VDD", "VSS"]
inputs = ["AP0", "AN0", "AP1", "AN1", "AP2", "AN2"]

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
name = "SP2"
type = "nmos"
w = 1.0
l = 0.13
fingers = 2
start = "source"
d = "SUMP"
g = "AP2"
s = "TAIL2"

[[device]]
name = "T0"
type = "nmos"
w = 1.0
l = 2.0
fingers = 1
d = "TAIL0"
g = "VBN"
s = "VSS"

[[device]]
name = "T1"
type = "nmos"
w = 1.0
l = 2.0
fingers = 1
d = "TAIL1"
g = "VBN"
s = "VSS"

[[device]]
name = "T2"
type = "nmos"
w = 1.0
l = 2.0
fingers = 1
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
d = "SUMN"
g = "AN2"
s = "TAIL2"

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
name = "RP"
type = "rppd"
w = 0.5
l = 3.0
segments = 4
a = "VDD"
b = "SUMP"

[[device]]
name = "RN"
type = "rppd"
w = 0.5
l = 3.0
segments = 4
a = "VDD"
b = "SUMN"

[symmetry]
pairs = [["SP0", "SN0"], ["SP1", "SN1"], ["SP2", "SN2"], ["RP", "RN"]]
centred = ["T1"]
nets = [["AP0", "AN0"], ["AP1", "AN1"], ["AP2", "AN2"], ["SUMP", "SUMN"]]
centred_nets = ["TAIL1"]
