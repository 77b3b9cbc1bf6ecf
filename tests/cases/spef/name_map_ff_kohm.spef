// Net trunk of two_cells.v, with a stub at trunk:3
// Capacitance in fF, resistance in kohm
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
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 trunk
*2 driver
*3 sink1

*D_NET *1 28.75

*CONN
*I *2:X O *D sg13g2_buf_8
*I *3:A I *D sg13g2_buf_8

// Pins, then the line and its stub
*CAP
1 *2:X 2.5
2 *3:A 1.5
3 *1:1 12
4 *1:2 8.75
5 *1:3 4

*RES
1 *2:X *1:1 0.125
2 *1:1 *1:2 0.5
3 *1:2 *3:A 0.0625
4 *1:1 *1:3 1.25
*END
