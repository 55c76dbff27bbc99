*SPEF "ieee 1481-1999"
*DESIGN "case_s15_788953"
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
*15 sink13
*16 sink14
*17 sink15

*PORTS
in I

*D_NET *1 0.0388505
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_8
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_2
*I *13:A I *D sky130_fd_sc_hd__inv_1
*I *14:B I *D sky130_fd_sc_hd__nand2_1
*I *15:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *16:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *17:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.000697548
2 *1:1 0.00321587
3 *3:A 0.000598265
4 *1:2 0.00151357
5 *4:A 0.000555025
6 *1:3 0.00208816
7 *5:A 0.00033459
8 *1:4 0.00283843
9 *6:A 0.00108205
10 *1:5 0.00233138
11 *7:A 0.000573761
12 *1:6 0.00160692
13 *8:B1 0.000886091
14 *1:7 0.00153133
15 *9:A 0.000571518
16 *1:8 0.000945712
17 *10:B1 0.000371693
18 *1:9 0.0025646
19 *11:A1 0.00101419
20 *1:10 0.00172395
21 *12:A 0.000753885
22 *1:11 0.00102735
23 *13:A 0.000580965
24 *1:12 0.00136415
25 *14:B 0.000788195
26 *1:13 0.00128453
27 *15:A1 0.000622123
28 *1:14 0.0018752
29 *16:A1 0.000968971
30 *1:15 0.00145839
31 *17:B 0.00108211
*RES
1 *2:Y *1:1 6.56935
2 *1:1 *3:A 12.6067
3 *1:1 *1:2 7.96961
4 *1:2 *4:A 11.6955
5 *1:1 *1:3 21.5234
6 *1:3 *5:A 7.05053
7 *1:3 *1:4 7.5388
8 *1:4 *6:A 22.8012
9 *1:3 *1:5 7.88922
10 *1:5 *7:A 12.0904
11 *1:5 *1:6 15.1893
12 *1:6 *8:B1 18.6718
13 *2:Y *1:7 8.12947
14 *1:7 *9:A 12.0431
15 *1:7 *1:8 12.0958
16 *1:8 *10:B1 7.83235
17 *1:2 *1:9 12.229
18 *1:9 *11:A1 21.3712
19 *1:9 *1:10 20.4413
20 *1:10 *12:A 15.886
21 *1:4 *1:11 9.40624
22 *1:11 *13:A 12.2422
23 *1:4 *1:12 12.1365
24 *1:12 *14:B 16.6089
25 *1:5 *1:13 13.9583
26 *1:13 *15:A1 13.1094
27 *1:1 *1:14 19.0962
28 *1:14 *16:A1 20.4183
29 *1:4 *1:15 7.92908
30 *1:15 *17:B 22.8023
*END
