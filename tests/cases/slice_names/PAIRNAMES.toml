# DLY1 and DLYB, a copy of DLY1 under another name that the test writes beside it,
# share their port names, which the slice numbers in the order of its cells.
name = "PAIRNAMES"
kind = "slice"
ports = ["AP0", "AN0", "YP0", "YN0", "AP1", "AN1", "YP1", "YN1", "VBN", "VDD", "VSS"]
rows = [["DLY1", "FILL", "DLYB"]]
