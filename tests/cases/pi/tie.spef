*SPEF "IEEE 1481-1998"
*DESIGN "tie"
*DATE "0"
*VENDOR "huceff"
*PROGRAM "huceff tests"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*PORTS
y O

*D_NET high 2.0
*CONN
*I tie_cell:HI O *D sky130_fd_sc_hd__conb_1
*I inverter:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 high:1 2.0
*RES
1 tie_cell:HI high:1 0.1
2 high:1 inverter:A 0.1
*END

*D_NET y 3.0
*CONN
*I inverter:Y O *D sky130_fd_sc_hd__inv_1
*P y O
*CAP
1 y:1 3.0
*RES
1 inverter:Y y:1 0.2
2 y:1 y 0.2
*END
