// A reduced net, which we do not read
*SPEF "IEEE 1481-1998"
*DESIGN "r_net"
*DATE ""
*VENDOR "huceff"
*PROGRAM "huceff test case"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "FULL_CONNECTIVITY"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*R_NET a 0.002
*DRIVER u1:Y
*CELL inv_x1
*C2_R1_C1 0.001 10 0.001
*END
