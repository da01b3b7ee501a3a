# The 9I plus 8I of unit tails that CM42_SUM needs, in one row of the n band.
name = "SUMTAILS"
kind = "cml"
ports = ["VBN", "VDD", "VSS"]

[[device]]
name = "T"
type = "nmos"
w = 2.0
l = 2.0
fingers = 17
d = "TAIL"
g = "VBN"
s = "VSS"

[[device]]
name = "R"
type = "rppd"
w = 0.5
l = 2.0
a = "VDD"
b = "TAIL"
