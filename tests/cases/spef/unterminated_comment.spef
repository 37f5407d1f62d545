// A comment that is never closed
*SPEF "IEEE 1481-1998"
*DESIGN "unterminated_comment"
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
/* the capacitors follow
*CAP
1 a:1 0.002
*END
