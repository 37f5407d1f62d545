# inv_x1 alone, its netlist relative to this file

[cell.inv_x1]
netlist = "../../../cells/inv_x1.sp"
twin = "sky130_fd_sc_hd__inv_1"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }
