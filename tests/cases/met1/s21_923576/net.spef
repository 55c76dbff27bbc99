*SPEF "ieee 1481-1999"
*DESIGN "case_s21_923576"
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

*D_NET *1 0.0247183
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_4
*I *13:A I *D sky130_fd_sc_hd__nand2_1
*I *14:B I *D sky130_fd_sc_hd__nand2_1
*I *15:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *16:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A I *D sky130_fd_sc_hd__inv_8
*I *18:A I *D sky130_fd_sc_hd__nand2_1
*I *19:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *20:A I *D sky130_fd_sc_hd__nand2_1
*I *21:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *22:A I *D sky130_fd_sc_hd__inv_1
*I *23:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00164214
2 *1:1 0.000868192
3 *3:A 0.000235603
4 *1:2 0.00216369
5 *4:B1 0.000181055
6 *1:3 0.000545263
7 *5:A 0.000338441
8 *1:4 0.00115015
9 *6:A 0.000264048
10 *1:5 0.0013388
11 *7:A 0.000166265
12 *1:6 0.000803457
13 *8:A 0.000405562
14 *1:7 0.0011154
15 *9:A 0.00039177
16 *1:8 0.000656498
17 *10:A2 0.000224749
18 *1:9 0.00087828
19 *11:B1 0.000202568
20 *1:10 0.000613208
21 *12:A 0.000152413
22 *1:11 0.000746694
23 *13:A 0.000380497
24 *1:12 0.000678678
25 *14:B 0.000429025
26 *1:13 0.000465553
27 *15:B1 0.000298761
28 *1:14 0.00105809
29 *16:A2 0.00042324
30 *1:15 0.00061642
31 *17:A 0.000154464
32 *1:16 0.000575196
33 *18:A 0.000265775
34 *1:17 0.000531552
35 *19:A2 0.000287881
36 *1:18 0.000720575
37 *20:A 0.000293528
38 *1:19 0.000802867
39 *21:A2 0.000402602
40 *1:20 0.000427311
41 *22:A 0.00021026
42 *1:21 0.000427062
43 *23:A2 0.000184729
*RES
1 *2:Y *1:1 7.62899
2 *1:1 *3:A 4.96466
3 *1:1 *1:2 5.701
4 *1:2 *4:B1 3.81521
5 *1:2 *1:3 4.35819
6 *1:3 *5:A 7.13167
7 *2:Y *1:4 8.26204
8 *1:4 *6:A 5.56406
9 *1:4 *1:5 6.59218
10 *1:5 *7:A 3.50355
11 *1:2 *1:6 8.38449
12 *1:6 *8:A 8.54604
13 *1:5 *1:7 8.40572
14 *1:7 *9:A 8.25543
15 *1:2 *1:8 9.09786
16 *1:8 *10:A2 4.73594
17 *2:Y *1:9 8.97797
18 *1:9 *11:B1 4.26854
19 *1:5 *1:10 9.70994
20 *1:10 *12:A 3.21166
21 *1:2 *1:11 7.71656
22 *1:11 *13:A 8.01787
23 *1:9 *1:12 5.26072
24 *1:12 *14:B 9.04046
25 *1:7 *1:13 3.51465
26 *1:13 *15:B1 6.29553
27 *1:4 *1:14 3.81788
28 *1:14 *16:A2 8.91856
29 *2:Y *1:15 9.7344
30 *1:15 *17:A 3.25488
31 *1:2 *1:16 6.52014
32 *1:16 *18:A 5.60045
33 *1:14 *1:17 5.13466
34 *1:17 *19:A2 6.06625
35 *1:14 *1:18 4.42508
36 *1:18 *20:A 6.18525
37 *1:7 *1:19 3.32796
38 *1:19 *21:A2 8.48368
39 *1:18 *1:20 4.57371
40 *1:20 *22:A 4.43063
41 *1:19 *1:21 5.10647
42 *1:21 *23:A2 3.89263
*END
