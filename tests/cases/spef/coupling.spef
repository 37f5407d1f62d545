// Two nets that couple through two capacitors
*SPEF "IEEE 1481-1998"
*DESIGN "pair"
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

*D_NET a 0.0035
*CONN
*I u1:Y O *D inv_x1
*I u2:A I *D inv_x1
*CAP
1 a:1 0.001
2 a:1 b:1 0.0005
3 b:2 a:2 0.0007
4 a:2 0.0013
*RES
1 u1:Y a:1 10
2 a:1 a:2 20
3 a:2 u2:A 10
*END

*D_NET b 0.0032
*CONN
*I u3:Y O *D inv_x1
*I u4:A I *D inv_x1
*CAP
1 b:1 0.001
2 b:1 a:1 0.0005
3 b:2 a:2 0.0007
4 b:2 0.001
*RES
1 u3:Y b:1 10
2 b:1 b:2 20
3 b:2 u4:A 10
*END
