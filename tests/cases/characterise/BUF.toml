name = "BUF"
kind = "cml"
ports = ["AP", "AN", "YP", "YN", "VBN", "VDD", "VSS"]
inputs = ["AP", "AN"]
outputs = ["YP", "YN"]
function = "YP = AP"
