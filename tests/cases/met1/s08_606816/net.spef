*SPEF "ieee 1481-1999"
*DESIGN "case_s08_606816"
*DATE "written by study/generate.tcl"
*VENDOR "Jetra"
*PROGRAM "study/generate.tcl"
*VERSION "1"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 net
*2 driver
*3 sink1
*4 sink2
*5 sink3
*6 sink4
*7 sink5
*8 sink6
*9 sink7
*10 sink8

*PORTS
in I

*D_NET *1 0.056854
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_8
*I *9:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00187823
2 *1:1 0.00659757
3 *3:A 0.00203897
4 *1:2 0.0072284
5 *4:A 0.00220163
6 *1:3 0.00423806
7 *5:A 0.00232322
8 *1:4 0.00391027
9 *6:A1 0.00167847
10 *1:5 0.0049284
11 *7:B1 0.00204202
12 *1:6 0.00381985
13 *8:A 0.00262672
14 *1:7 0.00443846
15 *9:B1 0.00115587
16 *1:8 0.00349021
17 *10:B1 0.00225769
*RES
1 *2:Y *1:1 21.9556
2 *1:1 *3:A 42.9653
3 *1:1 *1:2 33.7543
4 *1:2 *4:A 46.393
5 *1:1 *1:3 40.3496
6 *1:3 *5:A 48.9552
7 *1:2 *1:4 47.0288
8 *1:4 *6:A1 35.3689
9 *2:Y *1:5 17.6228
10 *1:5 *7:B1 43.0297
11 *1:2 *1:6 25.1417
12 *1:6 *8:A 55.3506
13 *1:5 *1:7 43.1993
14 *1:7 *9:B1 24.3567
15 *1:7 *1:8 25.9718
16 *1:8 *10:B1 47.5744
*END
