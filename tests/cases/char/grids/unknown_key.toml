# index_3 is no key of a grid
[tt_025C_1v80.inv_x1]
index_1 = [0.01, 0.1, 1.5]
index_2 = [0.0005, 0.01, 0.2]
index_3 = [1, 2]
