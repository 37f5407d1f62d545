// Two inverters in a chain, in NS, PF and OHM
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
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*POWER_NETS VPWR
*GROUND_NETS VGND

*PORTS
in I *C 0 5.5
out O *C 20 5.5 *L 0.01

/* The input wire has one internal node */
*D_NET in 0.002
*CONN
*P in I *C 0 5.5
*I u1:A I *C 2.1 5.1 *L 0.00214252 *D inv_x1
*CAP
1 in 0.0005
2 in:1 0.0012
3 u1:A 3E-4
*RES
1 in in:1 5
2 in:1 u1:A 6.5
*END

*D_NET n1 0.00436
*CONN
*I u1:Y O *C 4.2 5.1 *D inv_x1
*I u2:A I *C 15.3 5.1 *L 0.00214252 *D inv_x1
*CAP
1 u1:Y 0.0004
2 n1:1 1.25e-3
3 n1:2 0.00131
4 n1:3 0.0009
5 n1:2 out:1 0.0002 // coupling to the output wire
6 u2:A 0.0003
*RES
1 u1:Y n1:1 12.5
2 n1:1 n1:2 30.25
3 n1:2 n1:3 28
4 n1:3 u2:A 9.5
*END

*D_NET out 0.0043
*CONN
*P out O *C 20 5.5 *L 0.01
*I u2:Y O *C 17.4 5.1 *D inv_x1
*CAP
1 u2:Y 0.001
2 out:1 0.0021
3 out:1 n1:2 0.0002
4 out 0.001
*RES
1 u2:Y out:1 15
2 out:1 out 11.5
*END
