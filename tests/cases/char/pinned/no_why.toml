[[probe]]
corner = "tt_025C_1v80"
cell = "inv_x1"
table = "A/Y cell_rise"
slew = 0.17
load = 0.00567
why = ""
