*SPEF "IEEE 1481-1998"
*DESIGN "two_cells"
*DATE "0"
*VENDOR "ImpedanceAudit"
*PROGRAM "hand-written test case"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET trunk 0.02875

*CONN
*I driver:X O *D sg13g2_buf_8
*I sink1:A I *D sg13g2_buf_8

*CAP
1 driver:X 0.0025
2 sink1:A 0.0015
3 trunk:1 0.012
4 trunk:2 0.00875
5 trunk:3 0.004

*RES
1 driver:X trunk:1 125
2 trunk:1 trunk:2 500
3 trunk:2 sink1:A 62.5
4 trunk:1 trunk:3 1250
*END
