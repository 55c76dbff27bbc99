*SPEF "ieee 1481-1999"
*DESIGN "case_s11_693925"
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
*11 sink9
*12 sink10
*13 sink11

*PORTS
in I

*D_NET *1 0.0919423
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:A I *D sky130_fd_sc_hd__inv_8
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.00566578
2 *1:1 0.00656472
3 *3:A 0.00266926
4 *1:2 0.011231
5 *4:A 0.00258749
6 *1:3 0.00434311
7 *5:A2 0.00156462
8 *1:4 0.00755027
9 *6:A 0.00291152
10 *1:5 0.0107508
11 *7:A 0.00321869
12 *1:6 0.00391863
13 *8:A 0.00124359
14 *1:7 0.00489543
15 *9:A 0.00247191
16 *1:8 0.00342133
17 *10:A1 0.00139605
18 *1:9 0.00317185
19 *11:A1 0.00199799
20 *1:10 0.00320167
21 *12:A1 0.0022572
22 *1:11 0.00304555
23 *13:A 0.00186382
*RES
1 *2:Y *1:1 57.35
2 *1:1 *3:A 56.2471
3 *2:Y *1:2 37.1382
4 *1:2 *4:A 54.5239
5 *1:2 *1:3 38.6468
6 *1:3 *5:A2 32.9698
7 *1:2 *1:4 55.0714
8 *1:4 *6:A 61.3518
9 *1:2 *1:5 51.2799
10 *1:5 *7:A 67.8246
11 *1:5 *1:6 56.3688
12 *1:6 *8:A 26.2051
13 *1:5 *1:7 51.0687
14 *1:7 *9:A 52.0883
15 *1:4 *1:8 42.677
16 *1:8 *10:A1 29.4178
17 *1:1 *1:9 24.7356
18 *1:9 *11:A1 42.102
19 *1:3 *1:10 19.9019
20 *1:10 *12:A1 47.564
21 *2:Y *1:11 24.9017
22 *1:11 *13:A 39.2745
*END
