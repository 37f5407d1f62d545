[[probe]]
corner = "tt_025C_1v80"
cell = "inv_x1
