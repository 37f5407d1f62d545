# Case cells for the monotonicity check of huceff twin, with libraries in tests/cases/twin/ours.
# No library of absent is there.

[cell.inv_under]
netlist = "inv_under.sp"
twin = "twin_inv"
ports = ["A", "Y"]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }

[cell.absent]
netlist = "absent.sp"
twin = "twin_inv"
ports = ["A", "Y"]
inputs = ["A"]
outputs = ["Y"]
function = { Y = "!A" }
