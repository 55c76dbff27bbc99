*SPEF "ieee 1481-1999"
*DESIGN "case_s17_836467"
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
*18 sink16
*19 sink17

*PORTS
in I

*D_NET *1 0.678371
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_1
*I *11:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *13:B I *D sky130_fd_sc_hd__nand2_1
*I *14:A I *D sky130_fd_sc_hd__inv_1
*I *15:A I *D sky130_fd_sc_hd__inv_8
*I *16:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *18:A I *D sky130_fd_sc_hd__inv_4
*I *19:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.00465945
2 *1:1 0.0464611
3 *3:A 0.0123885
4 *1:2 0.0620492
5 *4:B1 0.0140922
6 *1:3 0.0532736
7 *5:A1 0.00725973
8 *1:4 0.0411583
9 *6:A 0.00780205
10 *1:5 0.0379373
11 *7:A 0.00751804
12 *1:6 0.0473826
13 *8:A 0.0123583
14 *1:7 0.0316245
15 *9:B1 0.013702
16 *1:8 0.0188456
17 *10:A 0.00961095
18 *1:9 0.0201161
19 *11:A1 0.0128079
20 *1:10 0.0260756
21 *12:A2 0.0137568
22 *1:11 0.0150257
23 *13:B 0.00457454
24 *1:12 0.0216379
25 *14:A 0.0125069
26 *1:13 0.0159743
27 *15:A 0.00992335
28 *1:14 0.0165039
29 *16:B1 0.00611764
30 *1:15 0.00969064
31 *17:A1 0.00470098
32 *1:16 0.0213644
33 *18:A 0.0115366
34 *1:17 0.0214221
35 *19:A 0.00651231
*RES
1 *2:Y *1:1 98.1846
2 *1:1 *3:A 261.053
3 *1:1 *1:2 293.387
4 *1:2 *4:B1 296.953
5 *1:1 *1:3 221.267
6 *1:3 *5:A1 152.978
7 *1:2 *1:4 272.13
8 *1:4 *6:A 164.406
9 *1:2 *1:5 226.177
10 *1:5 *7:A 158.421
11 *1:3 *1:6 296.351
12 *1:6 *8:A 260.415
13 *1:4 *1:7 223.665
14 *1:7 *9:B1 288.731
15 *1:5 *1:8 194.594
16 *1:8 *10:A 202.523
17 *1:7 *1:9 154
18 *1:9 *11:A1 269.89
19 *1:3 *1:10 259.584
20 *1:10 *12:A2 289.884
21 *1:5 *1:11 220.227
22 *1:11 *13:B 96.3954
23 *1:3 *1:12 192.409
24 *1:12 *14:A 263.548
25 *1:6 *1:13 127.507
26 *1:13 *15:A 209.106
27 *1:2 *1:14 218.861
28 *1:14 *16:B1 128.912
29 *1:1 *1:15 105.143
30 *1:15 *17:A1 99.0596
31 *1:4 *1:16 207.092
32 *1:16 *18:A 243.102
33 *1:6 *1:17 314.18
34 *1:17 *19:A 137.228
*END
