# XLEFT with 2.45 um switches: the tallest that leaves a 17-track row three channel tracks.
name = "XWIDE"
kind = "cml"
ports = ["AP0", "AN0", "AP1", "AN1", "SUMP", "SUMN", "VBN", "VDD", "VSS"]
inputs = ["AP0", "AN0", "AP1", "AN1"]

[[device]]
name = "SP0"
type = "nmos"
w = 2.45
l = 0.13
fingers = 2
start = "source"
d = "SUMP"
g = "AP0"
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
w = 2.45
l = 0.13
fingers = 2
start = "source"
d = "SUMN"
g = "AN0"
s = "TAIL0"

[[device]]
name = "SP1"
type = "nmos"
w = 2.45
l = 0.13
fingers = 2
start = "source"
d = "SUMP"
g = "AP1"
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
w = 2.45
l = 0.13
fingers = 2
start = "source"
d = "SUMN"
g = "AN1"
s = "TAIL1"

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
pairs = [["RP", "RN"]]
nets = [["AP0", "AN0"], ["AP1", "AN1"]]
crossed = [["SUMP", "SUMN"]]
local = [
    { pair = ["SP0", "SN0"], about = "T0", centred_nets = ["TAIL0"] },
    { pair = ["SP1", "SN1"], about = "T1", centred_nets = ["TAIL1"] },
]

[[bound]]
nets = ["SUMP", "SUMN"]
devices = ["SP0", "SN0", "SP1", "SN1"]
