// A net with capacitors and no resistors, which a later stage lumps
*SPEF "IEEE 1481-1998"
*DESIGN "lumped"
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

*D_NET short 0.0031
*CONN
*I u1:Y O *D inv_x1
*I u2:A I *L 0.00214252 *D inv_x1
*I u3:A I *L 0.00214252 *D inv_x1
*CAP
1 u1:Y 0.001
2 u2:A 0.0011
3 u3:A 0.001
*END
