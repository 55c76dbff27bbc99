*SPEF "ieee 1481-1999"
*DESIGN "case_s15_781034"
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

*D_NET *1 0.00935442
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__inv_8
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_2
*I *13:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__inv_2
*I *15:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *16:A I *D sky130_fd_sc_hd__inv_8
*I *17:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.000329345
2 *1:1 0.000439059
3 *3:A 9.98536e-05
4 *1:2 0.000704448
5 *4:A 0.000129267
6 *1:3 0.000613341
7 *5:A 0.00021278
8 *1:4 0.00030386
9 *6:A 0.000112013
10 *1:5 0.000648394
11 *7:B 0.00015825
12 *1:6 0.000599683
13 *8:A 0.000107357
14 *1:7 0.00050517
15 *9:A 0.000134688
16 *1:8 0.000450433
17 *10:B 0.000107343
18 *1:9 0.00054165
19 *11:B1 0.000189456
20 *1:10 0.00037938
21 *12:A 0.000167456
22 *1:11 0.000303778
23 *13:A2 0.000193988
24 *1:12 0.000269772
25 *14:A 9.84353e-05
26 *1:13 0.000343217
27 *15:B1 0.000195918
28 *1:14 0.000359277
29 *16:A 0.000160061
30 *1:15 0.000331316
31 *17:A2 0.00016543
*RES
1 *2:Y *1:1 4.64172
2 *1:1 *3:A 2.10413
3 *1:1 *1:2 2.50605
4 *1:2 *4:A 2.72394
5 *1:2 *1:3 4.39807
6 *1:3 *5:A 4.48373
7 *1:3 *1:4 4.04261
8 *1:4 *6:A 2.36036
9 *1:2 *1:5 2.82673
10 *1:5 *7:B 3.33467
11 *2:Y *1:6 2.29827
12 *1:6 *8:A 2.26223
13 *1:2 *1:7 2.38943
14 *1:7 *9:A 2.83816
15 *1:5 *1:8 4.00605
16 *1:8 *10:B 2.26194
17 *1:8 *1:9 3.22358
18 *1:9 *11:B1 3.99224
19 *1:6 *1:10 4.46567
20 *1:10 *12:A 3.52866
21 *1:7 *1:11 2.31351
22 *1:11 *13:A2 4.08774
23 *1:6 *1:12 3.61042
24 *1:12 *14:A 2.07424
25 *1:7 *1:13 3.1039
26 *1:13 *15:B1 4.12841
27 *1:9 *1:14 4.19789
28 *1:14 *16:A 3.37283
29 *1:5 *1:15 3.49558
30 *1:15 *17:A2 3.48596
*END
