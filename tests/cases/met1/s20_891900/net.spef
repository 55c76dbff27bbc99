*SPEF "ieee 1481-1999"
*DESIGN "case_s20_891900"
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

*D_NET *1 0.424069
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A I *D sky130_fd_sc_hd__inv_8
*I *10:A I *D sky130_fd_sc_hd__nand2_1
*I *11:B I *D sky130_fd_sc_hd__nand2_1
*I *12:A I *D sky130_fd_sc_hd__nand2_1
*I *13:A I *D sky130_fd_sc_hd__nand2_1
*I *14:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *16:A I *D sky130_fd_sc_hd__inv_8
*I *17:B I *D sky130_fd_sc_hd__nand2_1
*I *18:A I *D sky130_fd_sc_hd__inv_2
*I *19:A I *D sky130_fd_sc_hd__inv_1
*I *20:A I *D sky130_fd_sc_hd__inv_8
*I *21:B I *D sky130_fd_sc_hd__nand2_1
*I *22:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00483245
2 *1:1 0.037898
3 *3:A 0.00561262
4 *1:2 0.00621297
5 *4:A 0.00400971
6 *1:3 0.0170841
7 *5:A 0.00429529
8 *1:4 0.0281285
9 *6:A 0.0083086
10 *1:5 0.0193195
11 *7:A1 0.00479442
12 *1:6 0.0120495
13 *8:A 0.00710074
14 *1:7 0.0230301
15 *9:A 0.00627016
16 *1:8 0.0175596
17 *10:A 0.00423808
18 *1:9 0.0111287
19 *11:B 0.0083636
20 *1:10 0.018345
21 *12:A 0.00523729
22 *1:11 0.0101208
23 *13:A 0.00731329
24 *1:12 0.0104394
25 *14:B1 0.00644236
26 *1:13 0.0154187
27 *15:A2 0.00728037
28 *1:14 0.0109804
29 *16:A 0.00460895
30 *1:15 0.0147133
31 *17:B 0.00712918
32 *1:16 0.0125949
33 *18:A 0.00364764
34 *1:17 0.0102539
35 *19:A 0.00795015
36 *1:18 0.0107635
37 *20:A 0.00495012
38 *1:19 0.00835556
39 *21:B 0.00458773
40 *1:20 0.00872148
41 *22:A1 0.00397879
*RES
1 *2:Y *1:1 101.83
2 *1:1 *3:A 118.27
3 *1:1 *1:2 46.4273
4 *1:2 *4:A 84.4932
5 *1:1 *1:3 48.3491
6 *1:3 *5:A 90.511
7 *1:1 *1:4 138.909
8 *1:4 *6:A 175.08
9 *1:4 *1:5 48.0855
10 *1:5 *7:A1 101.029
11 *1:5 *1:6 104.282
12 *1:6 *8:A 149.628
13 *1:1 *1:7 160.642
14 *1:7 *9:A 132.126
15 *1:3 *1:8 140.721
16 *1:8 *10:A 89.3053
17 *1:7 *1:9 58.2655
18 *1:9 *11:B 176.239
19 *1:5 *1:10 153.708
20 *1:10 *12:A 110.361
21 *1:4 *1:11 59.1608
22 *1:11 *13:A 154.106
23 *1:1 *1:12 84.2262
24 *1:12 *14:B1 135.754
25 *1:4 *1:13 171.491
26 *1:13 *15:A2 153.413
27 *1:7 *1:14 134.261
28 *1:14 *16:A 97.1203
29 *1:3 *1:15 80.4162
30 *1:15 *17:B 150.227
31 *1:8 *1:16 139.992
32 *1:16 *18:A 76.8636
33 *1:16 *1:17 48.5458
34 *1:17 *19:A 167.527
35 *1:10 *1:18 122.5
36 *1:18 *20:A 104.31
37 *1:15 *1:19 79.3963
38 *1:19 *21:B 96.6732
39 *1:1 *1:20 99.9386
40 *1:20 *22:A1 83.8415
*END
