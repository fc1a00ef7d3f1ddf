*SPEF "IEEE 1481-1998"
*DESIGN "path"
*DATE ""
*VENDOR ""
*PROGRAM ""
*VERSION ""
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET q1 20
*CONN
*I ff1:Q O
*I ff2:D I
*CAP
1 ff1:Q 5
2 q1:1 10
3 ff2:D 5
*RES
1 ff1:Q q1:1 500
2 q1:1 ff2:D 500
*END
