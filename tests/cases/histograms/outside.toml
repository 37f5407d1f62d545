# An inverting cell of three stages, whose arc is in none of the histogram classes

[cell.chain3]
netlist = "chain3.sp"
twin = "twin_hand"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }
