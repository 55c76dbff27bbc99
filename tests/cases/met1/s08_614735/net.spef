*SPEF "ieee 1481-1999"
*DESIGN "case_s08_614735"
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

*D_NET *1 0.00898489
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.000852427
2 *1:1 0.00081132
3 *3:A2 0.000230887
4 *1:2 0.00152524
5 *4:A 0.000452789
6 *1:3 0.000637486
7 *5:A 0.000345607
8 *1:4 0.00061882
9 *6:A1 0.000450995
10 *1:5 0.000569479
11 *7:A2 0.000290741
12 *1:6 0.000611115
13 *8:B1 0.000430214
14 *1:7 0.000357546
15 *9:B1 0.000188387
16 *1:8 0.000433887
17 *10:A 0.000177945
*RES
1 *2:Y *1:1 4.98784
2 *1:1 *3:A2 4.86527
3 *1:1 *1:2 7.24311
4 *1:2 *4:A 9.54122
5 *1:2 *1:3 6.15051
6 *1:3 *5:A 7.28267
7 *2:Y *1:4 3.53644
8 *1:4 *6:A1 9.50341
9 *2:Y *1:5 5.87361
10 *1:5 *7:A2 6.12653
11 *1:2 *1:6 3.81197
12 *1:6 *8:B1 9.06552
13 *2:Y *1:7 3.56456
14 *1:7 *9:B1 3.9697
15 *1:2 *1:8 5.39326
16 *1:8 *10:A 3.74967
*END
