# unclosed table header and array
[tt_025C_1v80.inv_x1
index_1 = [0.01, 0.1,
