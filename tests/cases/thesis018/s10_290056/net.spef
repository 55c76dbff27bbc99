*SPEF "ieee 1481-1999"
*DESIGN "case_s10_290056"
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

*D_NET *1 0.0128535
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A I *D sky130_fd_sc_hd__inv_8
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.000614478
2 *1:1 0.00157539
3 *3:A 0.000453183
4 *1:2 0.00126656
5 *4:A2 0.000203115
6 *1:3 0.000715409
7 *5:A 0.000346196
8 *1:4 0.000649398
9 *6:A 0.000201778
10 *1:5 0.000964569
11 *7:A 0.00028765
12 *1:6 0.00125696
13 *8:B 0.000267136
14 *1:7 0.000670017
15 *9:A2 0.000298852
16 *1:8 0.000670362
17 *10:B1 0.000391929
18 *1:9 0.000569463
19 *11:A 0.000368909
20 *1:10 0.000790093
21 *12:A 0.000292102
*RES
1 *2:Y *1:1 0.740254
2 *1:1 *3:A 0.781265
3 *1:1 *1:2 0.848626
4 *1:2 *4:A2 0.35016
5 *1:2 *1:3 0.344835
6 *1:3 *5:A 0.596825
7 *1:3 *1:4 0.291669
8 *1:4 *6:A 0.347855
9 *2:Y *1:5 0.319074
10 *1:5 *7:A 0.495894
11 *1:5 *1:6 0.847899
12 *1:6 *8:B 0.460529
13 *1:2 *1:7 0.639869
14 *1:7 *9:A2 0.515206
15 *1:4 *1:8 0.480005
16 *1:8 *10:B1 0.675665
17 *1:1 *1:9 0.345745
18 *1:9 *11:A 0.63598
19 *1:6 *1:10 0.858511
20 *1:10 *12:A 0.503569
*END
