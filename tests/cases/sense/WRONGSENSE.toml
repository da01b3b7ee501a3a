# DLY1's schematic with the inverted function, so every code is wrong
name = "WRONGSENSE"
kind = "cml"
ports = ["AP", "AN", "YP", "YN", "VBN", "VDD", "VSS"]
inputs = ["AP", "AN"]
outputs = ["YP", "YN"]
function = "YP = !AP"
