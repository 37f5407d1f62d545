// Two inverters in a chain, in PS, FF and KOHM
*SPEF "IEEE 1481-1998"
*DESIGN "chain"
*DATE ""
*VENDOR "huceff"
*PROGRAM "huceff test case"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG" "FULL_CONNECTIVITY"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*POWER_NETS VPWR
*GROUND_NETS VGND

*PORTS
in I *C 0 5.5
out O *C 20 5.5 *L 10

/* The input wire has one internal node */
*D_NET in 2
*CONN
*P in I *C 0 5.5
*I u1:A I *C 2.1 5.1 *L 2.14252 *D inv_x1
*CAP
1 in 0.5
2 in:1 12e-1
3 u1:A 0.3
*RES
1 in in:1 0.005
2 in:1 u1:A 0.0065
*END

*D_NET n1 4.36
*CONN
*I u1:Y O *C 4.2 5.1 *D inv_x1
*I u2:A I *C 15.3 5.1 *L 2.14252 *D inv_x1
*CAP
1 u1:Y 0.4
2 n1:1 1.25
3 n1:2 1.31
4 n1:3 0.9
5 n1:2 out:1 0.2 // coupling to the output wire
6 u2:A 0.3
*RES
1 u1:Y n1:1 0.0125
2 n1:1 n1:2 0.03025
3 n1:2 n1:3 0.028
4 n1:3 u2:A 0.0095
*END

*D_NET out 4.3
*CONN
*P out O *C 20 5.5 *L 10
*I u2:Y O *C 17.4 5.1 *D inv_x1
*CAP
1 u2:Y 1
2 out:1 2.1
3 out:1 n1:2 0.2
4 out 1
*RES
1 u2:Y out:1 0.015
2 out:1 out 0.0115
*END
