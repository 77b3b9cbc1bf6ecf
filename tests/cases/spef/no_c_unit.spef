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
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET no_c_unit 20

*CONN
*I driver:X O *D sg13g2_buf_8
*I sink1:A I *D sg13g2_buf_8

*CAP
1 driver:X 10
2 sink1:A 10

*RES
1 driver:X sink1:A 100
*END
