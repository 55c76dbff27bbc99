*SPEF "ieee 1481-1999"
*DESIGN "case_s10_1311788_heavy_fast"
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

*PORTS
in I

*D_NET *1 0.0674546
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.0083267
2 *1:1 0.00532261
3 *3:A1 0.00141575
4 *1:2 0.00752708
5 *4:B1 0.00216674
6 *1:3 0.00450511
7 *5:A1 0.00073276
8 *1:4 0.00375465
9 *6:A1 0.00137802
10 *1:5 0.00341719
11 *7:A 0.00108134
12 *1:6 0.00507799
13 *8:B 0.0013278
14 *1:7 0.00327116
15 *9:B 0.00193671
16 *1:8 0.00287301
17 *10:A2 0.00100326
18 *1:9 0.00458367
19 *11:B1 0.00223292
20 *1:10 0.00366262
21 *12:A 0.00185748
*RES
1 *2:Y *1:1 2.63804
2 *1:1 *3:A1 2.44068
3 *2:Y *1:2 2.8872
4 *1:2 *4:B1 3.73535
5 *2:Y *1:3 2.47646
6 *1:3 *5:A1 1.26324
7 *1:1 *1:4 4.09719
8 *1:4 *6:A1 2.37563
9 *1:3 *1:5 4.02689
10 *1:5 *7:A 1.86418
11 *1:2 *1:6 3.24178
12 *1:6 *8:B 2.28907
13 *2:Y *1:7 2.30053
14 *1:7 *9:B 3.33878
15 *1:6 *1:8 3.22335
16 *1:8 *10:A2 1.72957
17 *2:Y *1:9 4.05258
18 *1:9 *11:B1 3.84945
19 *1:2 *1:10 3.11196
20 *1:10 *12:A 3.20221
*END
