# index_1 without values
[tt_025C_1v80.inv_x1]
index_1 = []
index_2 = [0.0005, 0.01, 0.2]
