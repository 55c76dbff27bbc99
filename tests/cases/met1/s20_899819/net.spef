*SPEF "ieee 1481-1999"
*DESIGN "case_s20_899819"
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

*D_NET *1 0.0198403
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__inv_8
*I *10:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A I *D sky130_fd_sc_hd__inv_8
*I *12:A I *D sky130_fd_sc_hd__nand2_1
*I *13:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__inv_8
*I *15:B I *D sky130_fd_sc_hd__nand2_1
*I *16:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A I *D sky130_fd_sc_hd__inv_4
*I *18:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *19:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *20:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *21:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *22:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.000703385
2 *1:1 0.000996718
3 *3:A 0.000163381
4 *1:2 0.00163468
5 *4:A 0.000200624
6 *1:3 0.000726881
7 *5:A 0.000198289
8 *1:4 0.00153548
9 *6:A 0.000158392
10 *1:5 0.000811833
11 *7:B 0.000229965
12 *1:6 0.000738019
13 *8:B 0.000215715
14 *1:7 0.000902895
15 *9:A 0.000174563
16 *1:8 0.000680793
17 *10:A2 0.000367048
18 *1:9 0.000339713
19 *11:A 0.000201367
20 *1:10 0.00121051
21 *12:A 0.000359209
22 *1:11 0.000493021
23 *13:A1 0.000283455
24 *1:12 0.000529383
25 *14:A 0.000174724
26 *1:13 0.000537503
27 *15:B 0.000337929
28 *1:14 0.000553423
29 *16:A2 0.000231339
30 *1:15 0.000451982
31 *17:A 0.000203983
32 *1:16 0.000498794
33 *18:B1 0.000173448
34 *1:17 0.000696538
35 *19:B1 0.000261255
36 *1:18 0.000431891
37 *20:A1 0.000303549
38 *1:19 0.000481969
39 *21:B1 0.000165535
40 *1:20 0.000312076
41 *22:A2 0.000169063
*RES
1 *2:Y *1:1 6.97662
2 *1:1 *3:A 3.44278
3 *1:1 *1:2 7.66831
4 *1:2 *4:A 4.22757
5 *1:2 *1:3 5.98856
6 *1:3 *5:A 4.17836
7 *1:2 *1:4 5.7451
8 *1:4 *6:A 3.33765
9 *2:Y *1:5 7.8452
10 *1:5 *7:B 4.84585
11 *1:3 *1:6 5.15
12 *1:6 *8:B 4.54557
13 *1:6 *1:7 5.85605
14 *1:7 *9:A 3.67841
15 *1:2 *1:8 6.61128
16 *1:8 *10:A2 7.73447
17 *1:1 *1:9 2.91525
18 *1:9 *11:A 4.24323
19 *1:4 *1:10 4.41513
20 *1:10 *12:A 7.56929
21 *1:5 *1:11 4.416
22 *1:11 *13:A1 5.973
23 *1:4 *1:12 7.47342
24 *1:12 *14:A 3.68181
25 *1:2 *1:13 4.20545
26 *1:13 *15:B 7.12087
27 *1:7 *1:14 6.787
28 *1:14 *16:A2 4.87479
29 *1:4 *1:15 5.22587
30 *1:15 *17:A 4.29836
31 *1:10 *1:16 6.85573
32 *1:16 *18:B1 3.65491
33 *1:4 *1:17 6.15874
34 *1:17 *19:B1 5.50519
35 *1:7 *1:18 2.70444
36 *1:18 *20:A1 6.39643
37 *1:10 *1:19 6.66794
38 *1:19 *21:B1 3.48817
39 *1:17 *1:20 3.0136
40 *1:20 *22:A2 3.56251
*END
