*SPEF "ieee 1481-1999"
*DESIGN "case_s18_860224"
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

*D_NET *1 0.101186
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_1
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__inv_8
*I *14:A I *D sky130_fd_sc_hd__inv_8
*I *15:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *16:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *18:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A I *D sky130_fd_sc_hd__inv_2
*I *20:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.00532676
2 *1:1 0.00766538
3 *3:B1 0.00109197
4 *1:2 0.00642374
5 *4:A2 0.00176859
6 *1:3 0.00479619
7 *5:A2 0.000784585
8 *1:4 0.00505554
9 *6:A 0.00104122
10 *1:5 0.00304249
11 *7:B1 0.00144814
12 *1:6 0.001963
13 *8:B1 0.0010801
14 *1:7 0.00639242
15 *9:A1 0.00128662
16 *1:8 0.00245421
17 *10:A 0.00133071
18 *1:9 0.00333553
19 *11:A 0.00131737
20 *1:10 0.00350359
21 *12:A1 0.00195372
22 *1:11 0.00269955
23 *13:A 0.00166345
24 *1:12 0.0035236
25 *14:A 0.00180455
26 *1:13 0.00580932
27 *15:A1 0.00150267
28 *1:14 0.00348516
29 *16:B1 0.00152443
30 *1:15 0.00312882
31 *17:A2 0.00169767
32 *1:16 0.00199653
33 *18:A2 0.00102583
34 *1:17 0.0028646
35 *19:A 0.00165188
36 *1:18 0.00248518
37 *20:A 0.00126084
*RES
1 *2:Y *1:1 37.5492
2 *1:1 *3:B1 23.0102
3 *1:1 *1:2 38.9431
4 *1:2 *4:A2 37.2679
5 *2:Y *1:3 42.0378
6 *1:3 *5:A2 16.5329
7 *1:3 *1:4 23.2191
8 *1:4 *6:A 21.9406
9 *1:2 *1:5 33.5964
10 *1:5 *7:B1 30.5154
11 *1:4 *1:6 18.6047
12 *1:6 *8:B1 22.76
13 *1:4 *1:7 20.9338
14 *1:7 *9:A1 27.1117
15 *1:7 *1:8 23.6747
16 *1:8 *10:A 28.0408
17 *1:7 *1:9 42.527
18 *1:9 *11:A 27.7597
19 *2:Y *1:10 32.6592
20 *1:10 *12:A1 41.169
21 *1:4 *1:11 21.8328
22 *1:11 *13:A 35.0525
23 *1:1 *1:12 36.2239
24 *1:12 *14:A 38.0258
25 *1:3 *1:13 19.2762
26 *1:13 *15:A1 31.6645
27 *1:13 *1:14 41.3167
28 *1:14 *16:B1 32.1229
29 *1:13 *1:15 30.1574
30 *1:15 *17:A2 35.7735
31 *1:7 *1:16 20.4547
32 *1:16 *18:A2 21.6164
33 *1:2 *1:17 25.5546
34 *1:17 *19:A 34.8086
35 *1:1 *1:18 25.7994
36 *1:18 *20:A 26.5686
*END
