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

*D_NET CLK 8
*CONN
*P CLK I
*I icg1:CLK I
*I icg3:CLK I
*CAP
1 CLK 1
2 CLK:1 3
3 icg1:CLK 1
4 CLK:2 2
5 icg3:CLK 1
*RES
1 CLK CLK:1 200
2 CLK:1 icg1:CLK 200
3 CLK:1 CLK:2 250
4 CLK:2 icg3:CLK 150
*END

*D_NET gclk1 17
*CONN
*I icg1:GCLK O
*I icg2:CLK I
*I ff1:CLK I
*I ff2:CLK I
*CAP
1 icg1:GCLK 2
2 gclk1:1 6
3 icg2:CLK 1
4 gclk1:2 6
5 ff1:CLK 1
6 ff2:CLK 1
*RES
1 icg1:GCLK gclk1:1 300
2 gclk1:1 icg2:CLK 200
3 gclk1:1 gclk1:2 400
4 gclk1:2 ff1:CLK 150
5 gclk1:2 ff2:CLK 150
*END

*D_NET gclk2 12
*CONN
*I icg2:GCLK O
*I ff3:CLK I
*I ff4:CLK I
*CAP
1 icg2:GCLK 2
2 gclk2:1 8
3 ff3:CLK 1
4 ff4:CLK 1
*RES
1 icg2:GCLK gclk2:1 300
2 gclk2:1 ff3:CLK 250
3 gclk2:1 ff4:CLK 250
*END

*D_NET gclk3 10
*CONN
*I icg3:GCLK O
*I ff5:CLK I
*I ff6:CLK I
*CAP
1 icg3:GCLK 2
2 gclk3:1 6
3 ff5:CLK 1
4 ff6:CLK 1
*RES
1 icg3:GCLK gclk3:1 300
2 gclk3:1 ff5:CLK 200
3 gclk3:1 ff6:CLK 250
*END

*D_NET DIN 4
*CONN
*P DIN I
*I ff1:D I
*CAP
1 DIN 1
2 DIN:1 2
3 ff1:D 1
*RES
1 DIN DIN:1 100
2 DIN:1 ff1:D 100
*END

*D_NET EN 4
*CONN
*P EN I
*I icg3:GATE I
*CAP
1 EN 1
2 EN:1 2
3 icg3:GATE 1
*RES
1 EN EN:1 100
2 EN:1 icg3:GATE 100
*END

*D_NET q1 26
*CONN
*I ff1:Q O
*I ff2:D I
*I lat1:D I
*CAP
1 ff1:Q 5
2 q1:1 10
3 ff2:D 5
4 q1:2 4
5 lat1:D 2
*RES
1 ff1:Q q1:1 500
2 q1:1 ff2:D 500
3 q1:1 q1:2 300
4 q1:2 lat1:D 200
*END

*D_NET q2 16
*CONN
*I ff2:Q O
*I ff3:D I
*CAP
1 ff2:Q 4
2 q2:1 8
3 ff3:D 4
*RES
1 ff2:Q q2:1 400
2 q2:1 ff3:D 400
*END

*D_NET q3 12
*CONN
*I ff3:Q O
*I ff4:D I
*CAP
1 ff3:Q 3
2 q3:1 6
3 ff4:D 3
*RES
1 ff3:Q q3:1 300
2 q3:1 ff4:D 300
*END

*D_NET QOUT 4
*CONN
*I ff4:Q O
*P QOUT O
*CAP
1 ff4:Q 2
2 QOUT 2
*RES
1 ff4:Q QOUT 200
*END

*D_NET lq1 12
*CONN
*I lat1:Q O
*I ff5:D I
*CAP
1 lat1:Q 3
2 lq1:1 6
3 ff5:D 3
*RES
1 lat1:Q lq1:1 300
2 lq1:1 ff5:D 300
*END

*D_NET q5 16
*CONN
*I ff5:Q O
*I ff6:SCD I
*CAP
1 ff5:Q 4
2 q5:1 8
3 ff6:SCD 4
*RES
1 ff5:Q q5:1 400
2 q5:1 ff6:SCD 400
*END

*D_NET QSCAN 4
*CONN
*I ff6:Q O
*P QSCAN O
*CAP
1 ff6:Q 2
2 QSCAN 2
*RES
1 ff6:Q QSCAN 200
*END
