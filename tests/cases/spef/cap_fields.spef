// A capacitor line with a field too many
*SPEF "IEEE 1481-1998"
*DESIGN "cap_fields"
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
*I u2:A I
*CAP
1 a:1 0.001
2 a:1 b:1 0.0005 7
3 a:2 0.0005
*RES
1 u1:Y a:1 10
2 a:1 u2:A 10
*END
