*SPEF "ieee 1481-1999"
*DESIGN "case_s18_852305"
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

*PORTS
in I

*D_NET *1 0.031947
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:A I *D sky130_fd_sc_hd__inv_8
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A I *D sky130_fd_sc_hd__inv_8
*I *12:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__inv_2
*I *14:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *15:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *16:B I *D sky130_fd_sc_hd__nand2_1
*I *17:A I *D sky130_fd_sc_hd__inv_2
*I *18:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A I *D sky130_fd_sc_hd__inv_2
*I *20:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.00159757
2 *1:1 0.00267786
3 *3:A 0.000726657
4 *1:2 0.00176988
5 *4:A 0.000510671
6 *1:3 0.000836494
7 *5:A2 0.000386345
8 *1:4 0.000811701
9 *6:A 0.000554368
10 *1:5 0.000711228
11 *7:A 0.000312873
12 *1:6 0.00161154
13 *8:A 0.000474836
14 *1:7 0.00111487
15 *9:A2 0.000713014
16 *1:8 0.00223261
17 *10:A1 0.000724716
18 *1:9 0.00163127
19 *11:A 0.000370269
20 *1:10 0.000837585
21 *12:A1 0.000427342
22 *1:11 0.000759064
23 *13:A 0.000419372
24 *1:12 0.000871904
25 *14:B1 0.000648263
26 *1:13 0.000652648
27 *15:B1 0.000274329
28 *1:14 0.000931235
29 *16:B 0.000598508
30 *1:15 0.00100381
31 *17:A 0.000367206
32 *1:16 0.000644341
33 *18:B1 0.000314434
34 *1:17 0.0008973
35 *19:A 0.000487849
36 *1:18 0.00137805
37 *20:A 0.000664989
*RES
1 *2:Y *1:1 5.47513
2 *1:1 *3:A 15.3122
3 *2:Y *1:2 10.7315
4 *1:2 *4:A 10.7609
5 *2:Y *1:3 9.48562
6 *1:3 *5:A2 8.1411
7 *1:1 *1:4 5.42256
8 *1:4 *6:A 11.6817
9 *1:1 *1:5 8.3942
10 *1:5 *7:A 6.59289
11 *1:1 *1:6 8.4736
12 *1:6 *8:A 10.0058
13 *1:6 *1:7 8.46786
14 *1:7 *9:A2 15.0247
15 *1:1 *1:8 6.88794
16 *1:8 *10:A1 15.2713
17 *1:8 *1:9 11.5461
18 *1:9 *11:A 7.80235
19 *1:2 *1:10 8.64469
20 *1:10 *12:A1 9.005
21 *1:2 *1:11 7.15804
22 *1:11 *13:A 8.83706
23 *1:8 *1:12 4.71258
24 *1:12 *14:B1 13.6603
25 *2:Y *1:13 7.97198
26 *1:13 *15:B1 5.78069
27 *1:6 *1:14 7.01127
28 *1:14 *16:B 12.6118
29 *1:1 *1:15 6.46264
30 *1:15 *17:A 7.73782
31 *1:15 *1:16 6.95186
32 *1:16 *18:B1 6.62579
33 *1:8 *1:17 8.62799
34 *1:17 *19:A 10.28
35 *1:9 *1:18 15.0258
36 *1:18 *20:A 14.0127
*END
