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
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET unreached_node 30

*CONN
*I driver:X O *D sg13g2_buf_8
*I sink1:A I *D sg13g2_buf_8

*CAP
1 driver:X 10
2 unreached_node:1 10
3 unreached_node:7 10

*RES
1 driver:X unreached_node:1 100
2 unreached_node:1 sink1:A 100
*END
