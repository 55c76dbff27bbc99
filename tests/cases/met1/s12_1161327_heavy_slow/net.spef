*SPEF "ieee 1481-1999"
*DESIGN "case_s12_1161327_heavy_slow"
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
*14 sink12

*PORTS
in I

*D_NET *1 0.123122
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A I *D sky130_fd_sc_hd__inv_2
*I *9:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_4
*I *11:A I *D sky130_fd_sc_hd__inv_1
*I *12:A I *D sky130_fd_sc_hd__inv_4
*I *13:A I *D sky130_fd_sc_hd__inv_4
*I *14:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00931043
2 *1:1 0.00573593
3 *3:A 0.00358259
4 *1:2 0.00672753
5 *4:A2 0.00300159
6 *1:3 0.0033252
7 *5:A2 0.0016687
8 *1:4 0.0142667
9 *6:B1 0.00382705
10 *1:5 0.0151473
11 *7:A 0.00201712
12 *1:6 0.00610675
13 *8:A 0.00415191
14 *1:7 0.00859647
15 *9:B1 0.00330637
16 *1:8 0.00588906
17 *10:A 0.00171264
18 *1:9 0.00393186
19 *11:A 0.00268135
20 *1:10 0.00289354
21 *12:A 0.0013919
22 *1:11 0.00465543
23 *13:A 0.00203802
24 *1:12 0.00487926
25 *14:A 0.00227725
*RES
1 *2:Y *1:1 45.3755
2 *1:1 *3:A 75.4928
3 *2:Y *1:2 43.6076
4 *1:2 *4:A2 63.2498
5 *1:2 *1:3 34.9059
6 *1:3 *5:A2 35.1631
7 *2:Y *1:4 75.5649
8 *1:4 *6:B1 80.6441
9 *1:4 *1:5 76.8777
10 *1:5 *7:A 42.5049
11 *1:4 *1:6 41.1926
12 *1:6 *8:A 87.4895
13 *1:5 *1:7 56.6436
14 *1:7 *9:B1 69.6721
15 *1:5 *1:8 88.0061
16 *1:8 *10:A 36.089
17 *1:4 *1:9 26.351
18 *1:9 *11:A 56.5016
19 *2:Y *1:10 31.6426
20 *1:10 *12:A 29.3304
21 *1:5 *1:11 55.1544
22 *1:11 *13:A 42.9455
23 *1:7 *1:12 54.83
24 *1:12 *14:A 47.9864
*END
