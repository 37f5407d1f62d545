// A capacitance unit that is not PF or FF
*SPEF "IEEE 1481-1998"
*DESIGN "unknown_unit"
*DATE ""
*VENDOR "huceff"
*PROGRAM "huceff test case"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "FULL_CONNECTIVITY"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 XF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET a 0.002
*CONN
*I u1:Y O
*CAP
1 a:1 0.002
*END
