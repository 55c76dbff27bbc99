*SPEF "ieee 1481-1999"
*DESIGN "case_s20_400922"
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
*20 sink18
*21 sink19
*22 sink20

*PORTS
in I

*D_NET *1 0.0648788
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__inv_2
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_8
*I *13:A I *D sky130_fd_sc_hd__nand2_1
*I *14:A I *D sky130_fd_sc_hd__inv_4
*I *15:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *16:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A I *D sky130_fd_sc_hd__nand2_1
*I *18:A I *D sky130_fd_sc_hd__nand2_1
*I *19:A I *D sky130_fd_sc_hd__inv_8
*I *20:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *21:A I *D sky130_fd_sc_hd__nand2_1
*I *22:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.00226288
2 *1:1 0.00323291
3 *3:A 0.00072335
4 *1:2 0.00228747
5 *4:A2 0.000897707
6 *1:3 0.00259032
7 *5:B1 0.00126415
8 *1:4 0.00457628
9 *6:A 0.000536494
10 *1:5 0.00298465
11 *7:A 0.000560982
12 *1:6 0.00134574
13 *8:A 0.000752347
14 *1:7 0.00226381
15 *9:A2 0.000516385
16 *1:8 0.00316294
17 *10:A2 0.000916813
18 *1:9 0.00225157
19 *11:B1 0.000683503
20 *1:10 0.00237364
21 *12:A 0.000680463
22 *1:11 0.0013606
23 *13:A 0.000484531
24 *1:12 0.00169857
25 *14:A 0.00114919
26 *1:13 0.00185539
27 *15:A1 0.000969937
28 *1:14 0.00124438
29 *16:B1 0.000405687
30 *1:15 0.00141494
31 *17:A 0.000864215
32 *1:16 0.00163318
33 *18:A 0.000895433
34 *1:17 0.00201898
35 *19:A 0.00110819
36 *1:18 0.00348383
37 *20:A1 0.00127731
38 *1:19 0.00160553
39 *21:A 0.00107578
40 *1:20 0.00225949
41 *22:A 0.0012092
*RES
1 *2:Y *1:1 0.851061
2 *1:1 *3:A 1.24702
3 *2:Y *1:2 1.05673
4 *1:2 *4:A2 1.5476
5 *1:2 *1:3 1.33914
6 *1:3 *5:B1 2.17934
7 *1:1 *1:4 1.65989
8 *1:4 *6:A 0.924888
9 *1:1 *1:5 0.638603
10 *1:5 *7:A 0.967104
11 *1:4 *1:6 1.02298
12 *1:6 *8:A 1.29701
13 *1:4 *1:7 1.49938
14 *1:7 *9:A2 0.890222
15 *1:7 *1:8 1.51309
16 *1:8 *10:A2 1.58054
17 *1:1 *1:9 1.1768
18 *1:9 *11:B1 1.17832
19 *1:5 *1:10 1.96952
20 *1:10 *12:A 1.17308
21 *1:4 *1:11 1.5103
22 *1:11 *13:A 0.835307
23 *1:3 *1:12 0.947097
24 *1:12 *14:A 1.98115
25 *1:9 *1:13 1.52647
26 *1:13 *15:A1 1.67212
27 *1:8 *1:14 1.44587
28 *1:14 *16:B1 0.699384
29 *1:10 *1:15 0.949429
30 *1:15 *17:A 1.48986
31 *1:4 *1:16 1.27183
32 *1:16 *18:A 1.54368
33 *1:5 *1:17 1.57016
34 *1:17 *19:A 1.91046
35 *2:Y *1:18 1.99329
36 *1:18 *20:A1 2.20201
37 *1:8 *1:19 0.913257
38 *1:19 *21:A 1.85459
39 *1:18 *1:20 1.81064
40 *1:20 *22:A 2.0846
*END
