# Two cells at tt, one of them also at ss, integers among the loads
[tt_025C_1v80.inv_x1]
index_1 = [0.01, 0.1, 1.5]
index_2 = [0.0005, 0.01, 0.2]

[tt_025C_1v80.nand3_x2]
index_1 = [0.02, 0.5]
index_2 = [1, 2, 4]

[ss_100C_1v60.inv_x1]
index_1 = [0.03, 0.3]
index_2 = [0.001, 0.1]
