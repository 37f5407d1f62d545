# a cell given as a number rather than a table
[tt_025C_1v80]
inv_x1 = 3
