*SPEF "ieee 1481-1999"
*DESIGN "case_s20_393003"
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

*D_NET *1 0.0662799
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__nand2_1
*I *11:A I *D sky130_fd_sc_hd__inv_2
*I *12:A I *D sky130_fd_sc_hd__nand2_1
*I *13:A I *D sky130_fd_sc_hd__inv_2
*I *14:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *15:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *16:B I *D sky130_fd_sc_hd__nand2_1
*I *17:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *18:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A I *D sky130_fd_sc_hd__inv_8
*I *20:A I *D sky130_fd_sc_hd__nand2_1
*I *21:A I *D sky130_fd_sc_hd__inv_2
*I *22:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.0054806
2 *1:1 0.00382503
3 *3:A1 0.00104208
4 *1:2 0.00190158
5 *4:A 0.000849179
6 *1:3 0.00367442
7 *5:A2 0.00124144
8 *1:4 0.00242248
9 *6:A 0.000364422
10 *1:5 0.00201028
11 *7:B 0.000540866
12 *1:6 0.00224847
13 *8:A1 0.00109536
14 *1:7 0.00265276
15 *9:A2 0.000901301
16 *1:8 0.00272514
17 *10:A 0.00121514
18 *1:9 0.00227966
19 *11:A 0.000359349
20 *1:10 0.00177237
21 *12:A 0.00116166
22 *1:11 0.00178789
23 *13:A 0.000636384
24 *1:12 0.00149895
25 *14:A2 0.000619072
26 *1:13 0.00238274
27 *15:B1 0.000896102
28 *1:14 0.00106469
29 *16:B 0.000364203
30 *1:15 0.00247533
31 *17:A1 0.00124549
32 *1:16 0.001524
33 *18:A1 0.000891367
34 *1:17 0.00168877
35 *19:A 0.000489486
36 *1:18 0.00167656
37 *20:A 0.000976787
38 *1:19 0.00218406
39 *21:A 0.0012208
40 *1:20 0.00164585
41 *22:A 0.00124781
*RES
1 *2:Y *1:1 1.77226
2 *1:1 *3:A1 1.79649
3 *1:1 *1:2 1.1281
4 *1:2 *4:A 1.46394
5 *1:1 *1:3 1.89732
6 *1:3 *5:A2 2.14019
7 *2:Y *1:4 1.76102
8 *1:4 *6:A 0.628245
9 *1:4 *1:5 0.704115
10 *1:5 *7:B 0.932425
11 *2:Y *1:6 0.935065
12 *1:6 *8:A1 1.88835
13 *1:5 *1:7 1.82909
14 *1:7 *9:A2 1.5538
15 *2:Y *1:8 1.39557
16 *1:8 *10:A 2.09484
17 *1:7 *1:9 1.19034
18 *1:9 *11:A 0.619499
19 *1:6 *1:10 1.05283
20 *1:10 *12:A 2.00264
21 *1:4 *1:11 1.08286
22 *1:11 *13:A 1.09709
23 *2:Y *1:12 1.51686
24 *1:12 *14:A2 1.06725
25 *1:11 *1:13 0.902284
26 *1:13 *15:B1 1.54483
27 *1:8 *1:14 1.2076
28 *1:14 *16:B 0.627868
29 *1:9 *1:15 2.12018
30 *1:15 *17:A1 2.14716
31 *1:3 *1:16 1.09063
32 *1:16 *18:A1 1.53667
33 *2:Y *1:17 2.06751
34 *1:17 *19:A 0.843849
35 *1:3 *1:18 1.20637
36 *1:18 *20:A 1.68393
37 *1:13 *1:19 1.66061
38 *1:19 *21:A 2.10459
39 *1:2 *1:20 0.686193
40 *1:20 *22:A 2.15117
*END
