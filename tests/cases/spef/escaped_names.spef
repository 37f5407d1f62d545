// Escaped names, bus bits and hierarchy
*SPEF "IEEE 1481-1998"
*DESIGN "buses"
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

*PORTS
bus[0] I
bus[1] I
sel\[0\] O

*D_NET bus[0] 0.0011
*CONN
*P bus[0] I
*I core/u\.1:A I *L 0.00214252 *D inv_x1
*CAP
1 bus[0] 0.0005
2 bus[0]:1 0.0006
*RES
1 bus[0] bus[0]:1 3
2 bus[0]:1 core/u\.1:A 4
*END

*D_NET bus[1] 0.0009
*CONN
*P bus[1] I
*I core/mux\/2[1]:A I *D inv_x1
*CAP
1 bus[1]:1 0.0009
*RES
1 bus[1] bus[1]:1 2
2 bus[1]:1 core/mux\/2[1]:A 2
*END

*D_NET core/n\$5\[3\] 0.0014
*CONN
*I core/u\.1:Y O *D inv_x1
*I core/mux\/2[1]:Y O *D inv_x1
*CAP
1 core/n\$5\[3\]:1 0.0014
*RES
1 core/u\.1:Y core/n\$5\[3\]:1 7
2 core/n\$5\[3\]:1 core/mux\/2[1]:Y 7
*END

*D_NET sel\[0\] 0.0002
*CONN
*P sel\[0\] O
*CAP
1 sel\[0\] 0.0002
*END
