# Case cells of ours and their twins in kit.lib, for huceff twin

[cell.xor_counted]
netlist = "xor_counted.sp"
twin = "twin_xor_pn"
ports = ["A", "B", "X"]
inputs = ["A", "B"]
outputs = ["X"]
function = { X = "A^B" }

[cell.aoi_default]
netlist = "aoi_default.sp"
twin = "twin_aoi"
ports = ["A", "B", "C", "Y"]
inputs = ["A", "B", "C"]
outputs = ["Y"]
function = { Y = "!(A&(B|C))" }
