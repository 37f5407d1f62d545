# A made-up cell of two outputs, which the reader refuses
[cell.inv_buf_x1]
netlist = "inv_buf_x1.sp"
twin = "twin_inv_buf"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "X", "Y"]
inputs = ["A"]
outputs = ["X", "Y"]
function = { X = "A", Y = "!A" }
