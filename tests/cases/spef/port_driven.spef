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

*PORTS
in I *C 0 0
out O *L 2.5

*D_NET in 12

*CONN
*P in I *C 0.0 1.5
*I sink1:A I *C 10.25 1.5 *L 7.2 *D sg13g2_buf_8
*N in:1 *C 5.0 1.5

*CAP
1 in 3  // at the port
2 in:1 6
3 sink1:A 3

*RES
1 in in:1 40
2 in:1 sink1:A 40.0
*END
