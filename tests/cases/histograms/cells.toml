# Case cells for huceff histograms, with the libraries of tests/cases/twin/ours and their twins in its kit.lib

[cell.hand]
netlist = "hand.sp"
twin = "twin_hand"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

[cell.xor_counted]
netlist = "xor_counted.sp"
twin = "twin_xor_pn"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
inputs = ["A", "B"]
outputs = ["X"]
function = { X = "A^B" }
