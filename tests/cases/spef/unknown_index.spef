// A node that names an index the name map does not give
*SPEF "IEEE 1481-1998"
*DESIGN "unknown_index"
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

*NAME_MAP
*1 a
*2 u1
*3 u2

*D_NET *1 0.002
*CONN
*I *2:Y O
*I *3:A I
*CAP
1 *1:1 0.002
*RES
1 *2:Y *1:1 10
2 *1:1 *4:A 10
*END
