[tt_025C_1v80.inv_x1]
index_1 = [0.01, 1.5]
index_2 = [0.001, 0.1]
digest = "0000000000000000000000000000000000000000000000000000000000000000"
probes = [
    { table = "A/Y cell_rise", slew = 0.755, load = 0.0505, share = 0.5 },
    { table = "A/Y cell_rise", load = 0.0505, share = 0.5 },
]
