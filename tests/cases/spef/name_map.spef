// Two inverters in a chain, with a name map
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

*NAME_MAP
*1 in
*2 out
*3 n1
*4 u1
*5 u2
*6 inv_x1

*POWER_NETS VPWR
*GROUND_NETS VGND

*PORTS
*1 I *C 0 5.5
*2 O *C 20 5.5 *L 0.01

/* The input wire has one internal node */
*D_NET *1 0.002
*CONN
*P *1 I *C 0 5.5
*I *4:A I *C 2.1 5.1 *L 0.00214252 *D *6
*CAP
1 *1 0.0005
2 *1:1 0.0012
3 *4:A 3E-4
*RES
1 *1 *1:1 5
2 *1:1 *4:A 6.5
*END

*D_NET *3 0.00436
*CONN
*I *4:Y O *C 4.2 5.1 *D *6
*I *5:A I *C 15.3 5.1 *L 0.00214252 *D *6
*CAP
1 *4:Y 0.0004
2 *3:1 1.25e-3
3 *3:2 0.00131
4 *3:3 0.0009
5 *3:2 *2:1 0.0002 // coupling to the output wire
6 *5:A 0.0003
*RES
1 *4:Y *3:1 12.5
2 *3:1 *3:2 30.25
3 *3:2 *3:3 28
4 *3:3 *5:A 9.5
*END

*D_NET *2 0.0043
*CONN
*P *2 O *C 20 5.5 *L 0.01
*I *5:Y O *C 17.4 5.1 *D *6
*CAP
1 *5:Y 0.001
2 *2:1 0.0021
3 *2:1 *3:2 0.0002
4 *2 0.001
*RES
1 *5:Y *2:1 15
2 *2:1 *2 11.5
*END
