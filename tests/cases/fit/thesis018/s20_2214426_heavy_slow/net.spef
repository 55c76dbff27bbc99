*SPEF "ieee 1481-1999"
*DESIGN "case_s20_2214426_heavy_slow"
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

*D_NET *1 0.564414
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__inv_2
*I *14:A I *D sky130_fd_sc_hd__inv_4
*I *15:A I *D sky130_fd_sc_hd__inv_8
*I *16:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *18:B I *D sky130_fd_sc_hd__nand2_1
*I *19:A I *D sky130_fd_sc_hd__inv_1
*I *20:B I *D sky130_fd_sc_hd__nand2_1
*I *21:A I *D sky130_fd_sc_hd__inv_2
*I *22:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0233797
2 *1:1 0.0346175
3 *3:A1 0.0083932
4 *1:2 0.029675
5 *4:A 0.00654784
6 *1:3 0.0144279
7 *5:A1 0.00623053
8 *1:4 0.0203087
9 *6:B 0.00850992
10 *1:5 0.0428585
11 *7:B1 0.00756938
12 *1:6 0.0288799
13 *8:A2 0.00921484
14 *1:7 0.0273835
15 *9:A1 0.00936173
16 *1:8 0.0258009
17 *10:B 0.00586104
18 *1:9 0.00741174
19 *11:A 0.00433037
20 *1:10 0.0125271
21 *12:B1 0.00737084
22 *1:11 0.0194668
23 *13:A 0.00909928
24 *1:12 0.0188206
25 *14:A 0.00890529
26 *1:13 0.00985528
27 *15:A 0.00479235
28 *1:14 0.0180989
29 *16:A2 0.00932963
30 *1:15 0.0142629
31 *17:A2 0.00540023
32 *1:16 0.0128577
33 *18:B 0.00341377
34 *1:17 0.0153662
35 *19:A 0.0096439
36 *1:18 0.0148357
37 *20:B 0.00474791
38 *1:19 0.0203252
39 *21:A 0.0101321
40 *1:20 0.00910027
41 *22:A2 0.00529958
*RES
1 *2:Y *1:1 17.5603
2 *1:1 *3:A1 14.4694
3 *1:1 *1:2 13.4477
4 *1:2 *4:A 11.2881
5 *1:2 *1:3 9.07022
6 *1:3 *5:A1 10.7411
7 *1:3 *1:4 5.06171
8 *1:4 *6:B 14.6707
9 *1:2 *1:5 17.3521
10 *1:5 *7:B1 13.0492
11 *2:Y *1:6 16.3292
12 *1:6 *8:A2 15.8859
13 *1:5 *1:7 13.975
14 *1:7 *9:A1 16.1392
15 *1:5 *1:8 14.3917
16 *1:8 *10:B 10.1041
17 *1:1 *1:9 5.31212
18 *1:9 *11:A 7.46535
19 *1:1 *1:10 8.88913
20 *1:10 *12:B1 12.707
21 *1:8 *1:11 9.1449
22 *1:11 *13:A 15.6867
23 *1:7 *1:12 17.0935
24 *1:12 *14:A 15.3523
25 *1:11 *1:13 8.72823
26 *1:13 *15:A 8.26177
27 *1:5 *1:14 15.1177
28 *1:14 *16:A2 16.0838
29 *1:4 *1:15 15.2787
30 *1:15 *17:A2 9.30973
31 *2:Y *1:16 6.4159
32 *1:16 *18:B 5.88517
33 *1:16 *1:17 9.86504
34 *1:17 *19:A 16.6256
35 *1:8 *1:18 10.8386
36 *1:18 *20:B 8.18516
37 *1:6 *1:19 17.5724
38 *1:19 *21:A 17.4673
39 *1:18 *1:20 6.5522
40 *1:20 *22:A2 9.1362
*END
