*SPEF "ieee 1481-1999"
*DESIGN "case_s23_480112"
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

*D_NET *1 0.153872
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__inv_1
*I *14:A I *D sky130_fd_sc_hd__inv_8
*I *15:A I *D sky130_fd_sc_hd__nand2_1
*I *16:B I *D sky130_fd_sc_hd__nand2_1
*I *17:A I *D sky130_fd_sc_hd__inv_8
*I *18:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *19:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *20:A I *D sky130_fd_sc_hd__nand2_1
*I *21:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *22:A I *D sky130_fd_sc_hd__inv_1
*I *23:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *24:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *25:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00136311
2 *1:1 0.0101962
3 *3:A2 0.000820352
4 *1:2 0.00624078
5 *4:A 0.000881261
6 *1:3 0.00604831
7 *5:A 0.00173536
8 *1:4 0.00733667
9 *6:B1 0.00193535
10 *1:5 0.00508018
11 *7:B1 0.00162337
12 *1:6 0.0110518
13 *8:A1 0.00171334
14 *1:7 0.00802724
15 *9:A 0.000936629
16 *1:8 0.00349573
17 *10:A 0.00248799
18 *1:9 0.00844312
19 *11:A 0.00223059
20 *1:10 0.00276771
21 *12:B1 0.00116587
22 *1:11 0.00329404
23 *13:A 0.00204785
24 *1:12 0.00154347
25 *14:A 0.000708376
26 *1:13 0.00550874
27 *15:A 0.00243098
28 *1:14 0.00366779
29 *16:B 0.00152717
30 *1:15 0.00220065
31 *17:A 0.00148136
32 *1:16 0.00312012
33 *18:A2 0.00191853
34 *1:17 0.0061059
35 *19:B1 0.00134517
36 *1:18 0.00179934
37 *20:A 0.000692224
38 *1:19 0.00307928
39 *21:A1 0.0010286
40 *1:20 0.00410904
41 *22:A 0.00217551
42 *1:21 0.00420403
43 *23:A2 0.00232118
44 *1:22 0.00444434
45 *24:A1 0.00238771
46 *1:23 0.00379134
47 *25:A1 0.00135785
*RES
1 *2:Y *1:1 2.34993
2 *1:1 *3:A2 1.41425
3 *1:1 *1:2 2.57517
4 *1:2 *4:A 1.51925
5 *1:1 *1:3 3.90365
6 *1:3 *5:A 2.99167
7 *1:3 *1:4 3.53166
8 *1:4 *6:B1 3.33644
9 *1:1 *1:5 3.81097
10 *1:5 *7:B1 2.79861
11 *1:4 *1:6 4.34028
12 *1:6 *8:A1 2.95371
13 *1:1 *1:7 3.52377
14 *1:7 *9:A 1.6147
15 *1:2 *1:8 1.7373
16 *1:8 *10:A 4.28917
17 *1:6 *1:9 4.41333
18 *1:9 *11:A 3.84543
19 *1:9 *1:10 2.76149
20 *1:10 *12:B1 2.0099
21 *1:5 *1:11 2.14838
22 *1:11 *13:A 3.53038
23 *1:4 *1:12 1.43967
24 *1:12 *14:A 1.2212
25 *1:2 *1:13 3.68706
26 *1:13 *15:A 4.19089
27 *1:13 *1:14 1.61884
28 *1:14 *16:B 2.63277
29 *1:2 *1:15 1.24002
30 *1:15 *17:A 2.55378
31 *1:14 *1:16 2.07148
32 *1:16 *18:A2 3.30745
33 *1:6 *1:17 4.01204
34 *1:17 *19:B1 2.31901
35 *1:7 *1:18 1.90861
36 *1:18 *20:A 1.19336
37 *1:9 *1:19 3.53527
38 *1:19 *21:A1 1.77325
39 *1:6 *1:20 3.33332
40 *1:20 *22:A 3.75046
41 *1:7 *1:21 3.24593
42 *1:21 *23:A2 4.0016
43 *1:7 *1:22 3.54553
44 *1:22 *24:A1 4.11629
45 *1:17 *1:23 4.19522
46 *1:23 *25:A1 2.34086
*END
