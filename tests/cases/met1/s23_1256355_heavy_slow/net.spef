*SPEF "ieee 1481-1999"
*DESIGN "case_s23_1256355_heavy_slow"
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

*D_NET *1 0.901153
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:A I *D sky130_fd_sc_hd__inv_1
*I *12:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__inv_8
*I *14:A I *D sky130_fd_sc_hd__nand2_1
*I *15:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *16:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A I *D sky130_fd_sc_hd__nand2_1
*I *18:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *19:B I *D sky130_fd_sc_hd__nand2_1
*I *20:A I *D sky130_fd_sc_hd__inv_2
*I *21:B I *D sky130_fd_sc_hd__nand2_1
*I *22:B I *D sky130_fd_sc_hd__nand2_1
*I *23:A I *D sky130_fd_sc_hd__inv_4
*I *24:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *25:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.037778
2 *1:1 0.0803954
3 *3:A 0.0111192
4 *1:2 0.0424363
5 *4:A 0.01157
6 *1:3 0.0230152
7 *5:A 0.0103522
8 *1:4 0.0132832
9 *6:A2 0.00552087
10 *1:5 0.050887
11 *7:A 0.0146322
12 *1:6 0.0125344
13 *8:A1 0.00711746
14 *1:7 0.0542585
15 *9:A 0.0134797
16 *1:8 0.0324242
17 *10:A 0.0108858
18 *1:9 0.026897
19 *11:A 0.0046693
20 *1:10 0.0394387
21 *12:A1 0.0119583
22 *1:11 0.0117851
23 *13:A 0.0040094
24 *1:12 0.0352189
25 *14:A 0.0140078
26 *1:13 0.0100291
27 *15:A2 0.00505461
28 *1:14 0.0258163
29 *16:A2 0.0131758
30 *1:15 0.0203282
31 *17:A 0.0067533
32 *1:16 0.0224912
33 *18:A2 0.00754036
34 *1:17 0.0168133
35 *19:B 0.00847525
36 *1:18 0.0157453
37 *20:A 0.00671474
38 *1:19 0.0148482
39 *21:B 0.00402512
40 *1:20 0.0226646
41 *22:B 0.0149405
42 *1:21 0.0193587
43 *23:A 0.00540511
44 *1:22 0.0246285
45 *24:A1 0.0146346
46 *1:23 0.0271987
47 *25:A 0.0148378
*RES
1 *2:Y *1:1 205.569
2 *1:1 *3:A 234.306
3 *1:1 *1:2 209.448
4 *1:2 *4:A 243.804
5 *1:1 *1:3 103.265
6 *1:3 *5:A 218.143
7 *1:3 *1:4 163.569
8 *1:4 *6:A2 116.336
9 *1:1 *1:5 209.466
10 *1:5 *7:A 308.331
11 *2:Y *1:6 114.147
12 *1:6 *8:A1 149.98
13 *1:2 *1:7 183.18
14 *1:7 *9:A 284.047
15 *1:1 *1:8 314.514
16 *1:8 *10:A 229.387
17 *1:2 *1:9 257.792
18 *1:9 *11:A 98.392
19 *1:1 *1:10 312.71
20 *1:10 *12:A1 251.986
21 *1:7 *1:11 163.85
22 *1:11 *13:A 84.4866
23 *1:7 *1:12 284.2
24 *1:12 *14:A 295.174
25 *1:1 *1:13 104.824
26 *1:13 *15:A2 106.511
27 *1:10 *1:14 266.362
28 *1:14 *16:A2 277.643
29 *2:Y *1:15 286.053
30 *1:15 *17:A 142.306
31 *1:8 *1:16 139.346
32 *1:16 *18:A2 158.891
33 *1:16 *1:17 175.7
34 *1:17 *19:B 178.591
35 *2:Y *1:18 190.292
36 *1:18 *20:A 141.494
37 *1:7 *1:19 228.066
38 *1:19 *21:B 84.8178
39 *1:12 *1:20 162.763
40 *1:20 *22:B 314.828
41 *1:5 *1:21 294.032
42 *1:21 *23:A 113.897
43 *1:9 *1:22 210.594
44 *1:22 *24:A1 308.382
45 *1:5 *1:23 260.469
46 *1:23 *25:A 312.665
*END
