# A probe sample of two cells at tt and one at ss
[tt_025C_1v80.inv_x1]
index_1 = [0.01, 1.5]
index_2 = [0.001, 0.1]
digest = "0000000000000000000000000000000000000000000000000000000000000000"
probes = [
    { table = "A/Y cell_rise", slew = 0.755, load = 0.0505, share = 0.5 },
    { table = "A/Y fall_transition", slew = 0.3825, load = 0.1, share = 0 },
]

[tt_025C_1v80.nand3_x2]
index_1 = [0.02, 0.5]
index_2 = [1, 2, 4]
digest = "0123456789abcdef0123456789abcdef0123456789abcdef0123456789abcdef"
probes = [{ table = "A/Y cell_rise", slew = 0.26, load = 3, share = 1.25 }]

[ss_100C_1v60.inv_x1]
index_1 = [0.03, 0.3]
index_2 = [0.001, 0.1]
digest = "0000000000000000000000000000000000000000000000000000000000000000"
probes = [{ table = "A/Y cell_rise", slew = 0.165, load = 0.0505, share = 0.125 }]
