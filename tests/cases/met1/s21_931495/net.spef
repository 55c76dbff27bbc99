*SPEF "ieee 1481-1999"
*DESIGN "case_s21_931495"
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

*PORTS
in I

*D_NET *1 0.00445044
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_8
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:A I *D sky130_fd_sc_hd__inv_2
*I *11:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_4
*I *13:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__inv_1
*I *15:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *16:A I *D sky130_fd_sc_hd__inv_4
*I *17:A I *D sky130_fd_sc_hd__inv_1
*I *18:A I *D sky130_fd_sc_hd__inv_4
*I *19:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *20:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *21:A I *D sky130_fd_sc_hd__inv_2
*I *22:A I *D sky130_fd_sc_hd__inv_1
*I *23:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.000100878
2 *1:1 0.000270016
3 *3:A2 4.98104e-05
4 *1:2 0.000205766
5 *4:B 4.70282e-05
6 *1:3 0.000157957
7 *5:A 5.58069e-05
8 *1:4 0.00016237
9 *6:A 5.08081e-05
10 *1:5 0.000370579
11 *7:A 5.42475e-05
12 *1:6 0.000103574
13 *8:A2 5.07515e-05
14 *1:7 0.00025863
15 *9:A 5.10694e-05
16 *1:8 0.000161438
17 *10:A 5.33696e-05
18 *1:9 0.000159945
19 *11:A1 5.38121e-05
20 *1:10 0.000105483
21 *12:A 5.65722e-05
22 *1:11 0.000207056
23 *13:A1 4.94532e-05
24 *1:12 0.000112283
25 *14:A 5.75967e-05
26 *1:13 0.000101009
27 *15:A1 5.25803e-05
28 *1:14 0.000101557
29 *16:A 5.11913e-05
30 *1:15 0.000105556
31 *17:A 5.84508e-05
32 *1:16 0.000106675
33 *18:A 5.86577e-05
34 *1:17 0.000110511
35 *19:A2 5.49867e-05
36 *1:18 0.000104123
37 *20:A1 4.92378e-05
38 *1:19 0.000109808
39 *21:A 5.48194e-05
40 *1:20 0.000110463
41 *22:A 5.32731e-05
42 *1:21 0.000106687
43 *23:A 5.45554e-05
*RES
1 *2:Y *1:1 1.1319
2 *1:1 *3:A2 1.04961
3 *1:1 *1:2 1.23345
4 *1:2 *4:B 0.990985
5 *2:Y *1:3 0.993809
6 *1:3 *5:A 1.17597
7 *1:1 *1:4 1.16177
8 *1:4 *6:A 1.07063
9 *1:2 *1:5 1.11888
10 *1:5 *7:A 1.14311
11 *1:1 *1:6 1.11308
12 *1:6 *8:A2 1.06944
13 *1:4 *1:7 1.18908
14 *1:7 *9:A 1.07614
15 *1:5 *1:8 1.19734
16 *1:8 *10:A 1.12461
17 *1:8 *1:9 1.0799
18 *1:9 *11:A1 1.13393
19 *1:5 *1:10 1.03065
20 *1:10 *12:A 1.1921
21 *1:5 *1:11 1.05249
22 *1:11 *13:A1 1.04208
23 *1:7 *1:12 1.15235
24 *1:12 *14:A 1.21368
25 *1:7 *1:13 1.02049
26 *1:13 *15:A1 1.10798
27 *1:5 *1:14 1.06132
28 *1:14 *16:A 1.07871
29 *1:2 *1:15 0.9926
30 *1:15 *17:A 1.23168
31 *1:7 *1:16 1.01183
32 *1:16 *18:A 1.23604
33 *1:11 *1:17 1.17002
34 *1:17 *19:A2 1.15869
35 *1:9 *1:18 1.15655
36 *1:18 *20:A1 1.03755
37 *1:3 *1:19 1.15872
38 *1:19 *21:A 1.15516
39 *1:5 *1:20 1.20511
40 *1:20 *22:A 1.12258
41 *1:11 *1:21 1.09852
42 *1:21 *23:A 1.1496
*END
