*SPEF "ieee 1481-1999"
*DESIGN "case_s23_1026704_heavy_slow"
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

*D_NET *1 0.996077
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_2
*I *13:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__nand2_1
*I *15:A I *D sky130_fd_sc_hd__inv_4
*I *16:A I *D sky130_fd_sc_hd__inv_4
*I *17:A I *D sky130_fd_sc_hd__inv_4
*I *18:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *20:A I *D sky130_fd_sc_hd__inv_8
*I *21:A I *D sky130_fd_sc_hd__inv_2
*I *22:A I *D sky130_fd_sc_hd__nand2_1
*I *23:A I *D sky130_fd_sc_hd__inv_4
*I *24:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *25:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0822441
2 *1:1 0.024979
3 *3:A 0.00834085
4 *1:2 0.0249128
5 *4:A 0.00559293
6 *1:3 0.0320844
7 *5:B1 0.0159828
8 *1:4 0.0386596
9 *6:A 0.0117219
10 *1:5 0.0501105
11 *7:A 0.00789728
12 *1:6 0.0399127
13 *8:B1 0.012077
14 *1:7 0.0420522
15 *9:A 0.0125326
16 *1:8 0.044188
17 *10:A 0.00909664
18 *1:9 0.0237408
19 *11:B1 0.0145679
20 *1:10 0.0415183
21 *12:A 0.0144158
22 *1:11 0.0184827
23 *13:A2 0.0100098
24 *1:12 0.0372716
25 *14:A 0.00764839
26 *1:13 0.0209439
27 *15:A 0.00446407
28 *1:14 0.0349428
29 *16:A 0.00896576
30 *1:15 0.0245781
31 *17:A 0.00946329
32 *1:16 0.0186191
33 *18:A1 0.00528209
34 *1:17 0.0141338
35 *19:A1 0.00582256
36 *1:18 0.0329358
37 *20:A 0.0142355
38 *1:19 0.0331444
39 *21:A 0.0134149
40 *1:20 0.0214217
41 *22:A 0.00914161
42 *1:21 0.0213479
43 *23:A 0.0121847
44 *1:22 0.0203009
45 *24:A1 0.0147029
46 *1:23 0.0197887
47 *25:A2 0.00620168
*RES
1 *2:Y *1:1 16.043
2 *1:1 *3:A 14.3792
3 *1:1 *1:2 12.6403
4 *1:2 *4:A 9.64193
5 *2:Y *1:3 27.7583
6 *1:3 *5:B1 27.5535
7 *2:Y *1:4 24.1089
8 *1:4 *6:A 20.208
9 *2:Y *1:5 14.5369
10 *1:5 *7:A 13.6145
11 *2:Y *1:6 19.911
12 *1:6 *8:B1 20.8201
13 *1:5 *1:7 27.4669
14 *1:7 *9:A 21.6057
15 *1:4 *1:8 7.72331
16 *1:8 *10:A 15.6821
17 *2:Y *1:9 15.8136
18 *1:9 *11:B1 25.1143
19 *1:2 *1:10 20.6662
20 *1:10 *12:A 24.8521
21 *1:4 *1:11 14.607
22 *1:11 *13:A2 17.2563
23 *1:6 *1:12 28.0765
24 *1:12 *14:A 13.1854
25 *1:8 *1:13 28.4104
26 *1:13 *15:A 7.69582
27 *2:Y *1:14 23.613
28 *1:14 *16:A 15.4565
29 *1:10 *1:15 26.0571
30 *1:15 *17:A 16.3142
31 *1:12 *1:16 22.9924
32 *1:16 *18:A1 9.10605
33 *1:5 *1:17 14.3282
34 *1:17 *19:A1 10.0378
35 *1:5 *1:18 16.4414
36 *1:18 *20:A 24.5413
37 *1:8 *1:19 24.362
38 *1:19 *21:A 23.1265
39 *1:14 *1:20 21.1702
40 *1:20 *22:A 15.7597
41 *1:18 *1:21 15.7968
42 *1:21 *23:A 21.0059
43 *1:19 *1:22 9.65068
44 *1:22 *24:A1 25.3471
45 *1:7 *1:23 23.4233
46 *1:23 *25:A2 10.6914
*END
