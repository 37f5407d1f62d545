# Two pinned probes, one of another corner
[[probe]]
corner = "tt_025C_1v80"
cell = "inv_x1"
table = "A/Y cell_rise"
slew = 0.17
load = 0.00567
why = "A test of the reader."

[[probe]]
corner = "ss_100C_1v60"
cell = "nand3_x2"
table = "B/Y fall_transition"
slew = 0.5
load = 0.02
why = "A test of the reader."
