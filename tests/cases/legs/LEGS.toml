# A pair in each of the three places that declare one, a pair declared twice in the
# other order, and nets of no pair (supplies, VBN and a tail)
name = "LEGS"
kind = "cml"
ports = ["AP", "AN", "YP", "YN", "VBN", "VDD", "VSS"]

[symmetry]
nets = [["AP", "AN"]]
crossed = [["SP", "SN"]]
centred_nets = ["TAIL"]
local = [
    { pair = ["M1", "M2"], about = "T", nets = [["YP", "YN"]] },
    { pair = ["M3", "M4"], about = "T", centred_nets = ["TAIL"] },
    { pair = ["M5", "M6"], about = "T", nets = [["YN", "YP"]] },
]
