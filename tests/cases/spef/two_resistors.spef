// Net two_resistors: driver:Y through 100 ohm to two_resistors:1, then 150 ohm to sink1:A
// two_resistors:1 couples 6 fF to victim:1 of another net
*SPEF "IEEE 1481-1998"
*DESIGN "two_resistors"
*DATE "0"
*VENDOR "ImpedanceAudit"
*PROGRAM "impedance-audit"
*VERSION "1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET two_resistors 0.028

*CONN
*I driver:Y O *D sg13g2_buf_1
*I sink1:A I *D sg13g2_buf_1

*CAP
1 driver:Y 0.004
2 two_resistors:1 0.01
3 sink1:A 0.008
4 two_resistors:1 victim:1 0.006

*RES
1 driver:Y two_resistors:1 100
2 two_resistors:1 sink1:A 150
*END
