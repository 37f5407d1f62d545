// Two inverters in a chain, cut off inside the first net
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
*I u1:A I *C 2.1 5.1 *L