*SPEF "ieee 1481-1999"
*DESIGN "case_s12_955433_heavy_fast"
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

*D_NET *1 0.170274
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_2
*I *11:A I *D sky130_fd_sc_hd__inv_8
*I *12:A I *D sky130_fd_sc_hd__nand2_1
*I *13:A I *D sky130_fd_sc_hd__nand2_1
*I *14:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0123744
2 *1:1 0.0135975
3 *3:A 0.00454662
4 *1:2 0.00943271
5 *4:A 0.0040393
6 *1:3 0.00582591
7 *5:A 0.00208097
8 *1:4 0.00979137
9 *6:A 0.00209369
10 *1:5 0.0100146
11 *7:A2 0.004776
12 *1:6 0.0169381
13 *8:B1 0.00365308
14 *1:7 0.0116685
15 *9:A1 0.00399367
16 *1:8 0.0113948
17 *10:A 0.00542206
18 *1:9 0.00540615
19 *11:A 0.00152617
20 *1:10 0.00630538
21 *12:A 0.00345202
22 *1:11 0.00714053
23 *13:A 0.00301688
24 *1:12 0.00681225
25 *14:A1 0.00497102
*RES
1 *2:Y *1:1 55.3371
2 *1:1 *3:A 95.807
3 *2:Y *1:2 74.6855
4 *1:2 *4:A 85.1166
5 *2:Y *1:3 78.9137
6 *1:3 *5:A 43.8505
7 *2:Y *1:4 51.8188
8 *1:4 *6:A 44.1184
9 *1:4 *1:5 110.388
10 *1:5 *7:A2 100.64
11 *1:1 *1:6 96.5849
12 *1:6 *8:B1 76.9781
13 *1:6 *1:7 101.599
14 *1:7 *9:A1 84.155
15 *1:2 *1:8 38.9651
16 *1:8 *10:A 114.254
17 *1:6 *1:9 81.7593
18 *1:9 *11:A 32.1597
19 *1:7 *1:10 60.1263
20 *1:10 *12:A 72.7413
21 *1:8 *1:11 86.894
22 *1:11 *13:A 63.5721
23 *1:1 *1:12 38.7987
24 *1:12 *14:A1 104.75
*END
