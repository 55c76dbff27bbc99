*SPEF "ieee 1481-1999"
*DESIGN "case_s23_1264274_heavy_fast"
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

*D_NET *1 0.919163
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_8
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:B I *D sky130_fd_sc_hd__nand2_1
*I *14:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *15:B I *D sky130_fd_sc_hd__nand2_1
*I *16:A I *D sky130_fd_sc_hd__inv_2
*I *17:A I *D sky130_fd_sc_hd__inv_2
*I *18:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *19:B I *D sky130_fd_sc_hd__nand2_1
*I *20:A I *D sky130_fd_sc_hd__inv_8
*I *21:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *22:B I *D sky130_fd_sc_hd__nand2_1
*I *23:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *24:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *25:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0209746
2 *1:1 0.0675697
3 *3:A2 0.0109492
4 *1:2 0.0369627
5 *4:A 0.0139599
6 *1:3 0.0321701
7 *5:A 0.0106804
8 *1:4 0.0208376
9 *6:A1 0.0124878
10 *1:5 0.0475874
11 *7:A 0.00989727
12 *1:6 0.0205013
13 *8:A 0.0146088
14 *1:7 0.0211247
15 *9:A 0.00606569
16 *1:8 0.0145098
17 *10:A2 0.00458885
18 *1:9 0.0296842
19 *11:B1 0.0143123
20 *1:10 0.0297852
21 *12:A1 0.00679146
22 *1:11 0.0306563
23 *13:B 0.0044202
24 *1:12 0.0301857
25 *14:A2 0.0149076
26 *1:13 0.0509261
27 *15:B 0.0114099
28 *1:14 0.027195
29 *16:A 0.0131534
30 *1:15 0.0240345
31 *17:A 0.0143004
32 *1:16 0.0228217
33 *18:A1 0.0108277
34 *1:17 0.020574
35 *19:B 0.00614379
36 *1:18 0.022142
37 *20:A 0.0055862
38 *1:19 0.0255625
39 *21:B1 0.00838116
40 *1:20 0.0201765
41 *22:B 0.0101901
42 *1:21 0.0239025
43 *23:A2 0.012753
44 *1:22 0.0190933
45 *24:A2 0.0125159
46 *1:23 0.0202681
47 *25:A1 0.0109863
*RES
1 *2:Y *1:1 9.28691
2 *1:1 *3:A2 18.8758
3 *1:1 *1:2 15.3345
4 *1:2 *4:A 24.0662
5 *1:2 *1:3 7.54012
6 *1:3 *5:A 18.4125
7 *2:Y *1:4 14.3947
8 *1:4 *6:A1 21.5284
9 *2:Y *1:5 12.4775
10 *1:5 *7:A 17.0624
11 *1:5 *1:6 10.1583
12 *1:6 *8:A 25.1849
13 *1:1 *1:7 14.622
14 *1:7 *9:A 10.4569
15 *1:3 *1:8 17.1033
16 *1:8 *10:A2 7.91094
17 *1:1 *1:9 26.5004
18 *1:9 *11:B1 24.6736
19 *1:1 *1:10 18.6174
20 *1:10 *12:A1 11.7081
21 *1:10 *1:11 21.0226
22 *1:11 *13:B 7.62021
23 *1:5 *1:12 26.3388
24 *1:12 *14:A2 25.6999
25 *1:1 *1:13 13.2497
26 *1:13 *15:B 19.6701
27 *1:11 *1:14 24.207
28 *1:14 *16:A 22.6758
29 *1:2 *1:15 16.781
30 *1:15 *17:A 24.6532
31 *1:13 *1:16 20.6771
32 *1:16 *18:A1 18.6665
33 *1:13 *1:17 24.877
34 *1:17 *19:B 10.5916
35 *1:13 *1:18 9.32014
36 *1:18 *20:A 9.63033
37 *1:3 *1:19 12.4038
38 *1:19 *21:B1 14.4487
39 *1:19 *1:20 17.216
40 *1:20 *22:B 17.5672
41 *1:18 *1:21 19.2212
42 *1:21 *23:A2 21.9855
43 *1:7 *1:22 11.339
44 *1:22 *24:A2 21.5768
45 *1:5 *1:23 16.0013
46 *1:23 *25:A1 18.9399
*END
