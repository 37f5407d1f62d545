// A net with inductors, in microhenry
*SPEF "IEEE 1481-1998"
*DESIGN "inductive"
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
*L_UNIT 1 UH

*D_NET clock 0.004
*CONN
*P clock I
*I u1:A I *D inv_x1
*CAP
1 clock:1 0.002
2 clock:2 0.002
*RES
1 clock clock:1 4
2 clock:1 clock:2 4
3 clock:2 u1:A 4
*INDUC
1 clock clock:1 0.0025
2 clock:1 clock:2 2.5e-3
*END
