*SPEF "ieee 1481-1999"
*DESIGN "case_s23_1018785_heavy_fast"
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
*23 sink21
*24 sink22
*25 sink23

*PORTS
in I

*D_NET *1 1.00621
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_8
*I *8:A I *D sky130_fd_sc_hd__inv_8
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A I *D sky130_fd_sc_hd__inv_1
*I *12:A I *D sky130_fd_sc_hd__inv_2
*I *13:B I *D sky130_fd_sc_hd__nand2_1
*I *14:A I *D sky130_fd_sc_hd__inv_1
*I *15:A I *D sky130_fd_sc_hd__nand2_1
*I *16:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *17:B I *D sky130_fd_sc_hd__nand2_1
*I *18:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *20:A I *D sky130_fd_sc_hd__inv_2
*I *21:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *22:A I *D sky130_fd_sc_hd__nand2_1
*I *23:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *24:B I *D sky130_fd_sc_hd__nand2_1
*I *25:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0394486
2 *1:1 0.0659894
3 *3:A1 0.00988866
4 *1:2 0.0449884
5 *4:A 0.0175019
6 *1:3 0.037545
7 *5:A2 0.0176249
8 *1:4 0.0200793
9 *6:A 0.00507233
10 *1:5 0.0276861
11 *7:A 0.0148439
12 *1:6 0.0358256
13 *8:A 0.00494053
14 *1:7 0.0251722
15 *9:A 0.00939334
16 *1:8 0.099133
17 *10:B1 0.0177557
18 *1:9 0.0121045
19 *11:A 0.00505655
20 *1:10 0.0288323
21 *12:A 0.00878392
22 *1:11 0.0218862
23 *13:B 0.0106697
24 *1:12 0.0244893
25 *14:A 0.00805228
26 *1:13 0.0265026
27 *15:A 0.0113607
28 *1:14 0.0245221
29 *16:B1 0.0105097
30 *1:15 0.0236468
31 *17:B 0.0155405
32 *1:16 0.0246373
33 *18:B1 0.0159171
34 *1:17 0.0255262
35 *19:A2 0.0094862
36 *1:18 0.032264
37 *20:A 0.0172015
38 *1:19 0.0164915
39 *21:A2 0.00984928
40 *1:20 0.0274519
41 *22:A 0.0162376
42 *1:21 0.029672
43 *23:A1 0.00513342
44 *1:22 0.0162992
45 *24:B 0.00572924
46 *1:23 0.017481
47 *25:A1 0.011985
*RES
1 *2:Y *1:1 330.936
2 *1:1 *3:A1 208.375
3 *2:Y *1:2 205.058
4 *1:2 *4:A 368.801
5 *1:2 *1:3 103.53
6 *1:3 *5:A2 371.394
7 *1:3 *1:4 316.229
8 *1:4 *6:A 106.885
9 *1:2 *1:5 270.612
10 *1:5 *7:A 312.793
11 *1:1 *1:6 260.279
12 *1:6 *8:A 104.107
13 *1:6 *1:7 96.186
14 *1:7 *9:A 197.938
15 *1:1 *1:8 240.977
16 *1:8 *10:B1 374.151
17 *1:1 *1:9 148.515
18 *1:9 *11:A 106.552
19 *1:1 *1:10 105.063
20 *1:10 *12:A 185.096
21 *1:1 *1:11 96.3913
22 *1:11 *13:B 224.832
23 *1:8 *1:12 346.364
24 *1:12 *14:A 169.679
25 *1:8 *1:13 319.072
26 *1:13 *15:A 239.394
27 *2:Y *1:14 295.272
28 *1:14 *16:B1 221.461
29 *1:8 *1:15 170.816
30 *1:15 *17:B 327.471
31 *1:8 *1:16 183.752
32 *1:16 *18:B1 335.408
33 *1:8 *1:17 337.997
34 *1:17 *19:A2 199.894
35 *1:10 *1:18 317.399
36 *1:18 *20:A 362.472
37 *1:11 *1:19 139.965
38 *1:19 *21:A2 207.545
39 *1:7 *1:20 236.307
40 *1:20 *22:A 342.162
41 *1:6 *1:21 294.348
42 *1:21 *23:A1 108.172
43 *1:21 *1:22 222.731
44 *1:22 *24:B 120.727
45 *1:8 *1:23 115.813
46 *1:23 *25:A1 252.549
*END
