// A connection whose direction is X
*SPEF "IEEE 1481-1998"
*DESIGN "bad_direction"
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

*D_NET a 0.002
*CONN
*I u1:Y O
*I u2:A X
*CAP
1 a:1 0.002
*END
