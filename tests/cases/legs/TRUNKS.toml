# The two Metal1 trunks of the hand check, one pair
name = "TRUNKS"
kind = "cml"
ports = ["A", "B"]

[symmetry]
nets = [["A", "B"]]
