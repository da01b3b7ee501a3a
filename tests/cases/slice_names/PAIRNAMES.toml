# DLY1 and DLYB, a copy of DLY1 under another name that the test writes beside it,
# both number their ports from 0, so their AN would both be AN0.
name = "PAIRNAMES"
kind = "slice"
ports = ["AP0", "AN0", "YP0", "YN0", "VBN", "VDD", "VSS"]
rows = [["DLY1", "FILL", "DLYB"]]
