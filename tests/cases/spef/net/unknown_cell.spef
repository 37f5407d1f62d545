// A receiver whose cell is in no Liberty given
*SPEF "IEEE 1481-1998"
*DESIGN "chain"
*DATE ""
*VENDOR "huceff"
*PROGRAM "huceff test case"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 0.003
*CONN
*I u1:Y O *D inv_x1
*I u2:A I *D inv_x1
*I u3:A I *D nokit_inv_1
*CAP
1 n1:1 0.001
2 u2:A 0.001
3 u3:A 0.001
*RES
1 u1:Y n1:1 10
2 n1:1 u2:A 20
3 n1:1 u3:A 30
*END
