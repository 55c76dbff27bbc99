*SPEF "ieee 1481-1999"
*DESIGN "case_s23_448436"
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

*D_NET *1 0.0434234
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__inv_8
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_2
*I *13:A I *D sky130_fd_sc_hd__inv_1
*I *14:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A I *D sky130_fd_sc_hd__inv_8
*I *16:A I *D sky130_fd_sc_hd__inv_2
*I *17:B I *D sky130_fd_sc_hd__nand2_1
*I *18:A I *D sky130_fd_sc_hd__nand2_1
*I *19:A I *D sky130_fd_sc_hd__inv_2
*I *20:A I *D sky130_fd_sc_hd__inv_8
*I *21:A I *D sky130_fd_sc_hd__nand2_1
*I *22:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *23:B I *D sky130_fd_sc_hd__nand2_1
*I *24:A I *D sky130_fd_sc_hd__inv_4
*I *25:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.00317029
2 *1:1 0.00122321
3 *3:A 0.000265816
4 *1:2 0.00162254
5 *4:B 0.000266799
6 *1:3 0.000973757
7 *5:A 0.000599275
8 *1:4 0.00164424
9 *6:A 0.00039553
10 *1:5 0.00146648
11 *7:A 0.000314809
12 *1:6 0.000868027
13 *8:A 0.00031673
14 *1:7 0.00150153
15 *9:A 0.000615006
16 *1:8 0.001258
17 *10:B1 0.000649583
18 *1:9 0.00170989
19 *11:B1 0.000634241
20 *1:10 0.00148151
21 *12:A 0.000559975
22 *1:11 0.00121037
23 *13:A 0.00028794
24 *1:12 0.000935435
25 *14:A1 0.000511523
26 *1:13 0.00180674
27 *15:A 0.000316317
28 *1:14 0.00192061
29 *16:A 0.000427301
30 *1:15 0.00106822
31 *17:B 0.000420075
32 *1:16 0.00061861
33 *18:A 0.000373204
34 *1:17 0.000791488
35 *19:A 0.000275173
36 *1:18 0.00146988
37 *20:A 0.000651218
38 *1:19 0.00109648
39 *21:A 0.000614498
40 *1:20 0.00120653
41 *22:A1 0.000573725
42 *1:21 0.00185496
43 *23:B 0.000558243
44 *1:22 0.00102442
45 *24:A 0.000400962
46 *1:23 0.000985265
47 *25:A 0.000487019
*RES
1 *2:Y *1:1 1.05713
2 *1:1 *3:A 0.458254
3 *2:Y *1:2 0.863416
4 *1:2 *4:B 0.459948
5 *2:Y *1:3 0.645588
6 *1:3 *5:A 1.03312
7 *1:2 *1:4 1.10383
8 *1:4 *6:A 0.681873
9 *2:Y *1:5 0.886641
10 *1:5 *7:A 0.542715
11 *1:2 *1:6 0.369988
12 *1:6 *8:A 0.546027
13 *1:5 *1:7 1.09878
14 *1:7 *9:A 1.06024
15 *1:4 *1:8 1.04888
16 *1:8 *10:B1 1.11985
17 *2:Y *1:9 0.996483
18 *1:9 *11:B1 1.0934
19 *1:9 *1:10 0.857885
20 *1:10 *12:A 0.965369
21 *1:7 *1:11 0.429548
22 *1:11 *13:A 0.496394
23 *1:10 *1:12 0.730802
24 *1:12 *14:A1 0.88184
25 *2:Y *1:13 1.01616
26 *1:13 *15:A 0.545314
27 *1:1 *1:14 0.593373
28 *1:14 *16:A 0.736645
29 *1:13 *1:15 0.694303
30 *1:15 *17:B 0.724189
31 *1:15 *1:16 0.423069
32 *1:16 *18:A 0.643384
33 *1:14 *1:17 0.890101
34 *1:17 *19:A 0.474384
35 *1:6 *1:18 0.58042
36 *1:18 *20:A 1.12267
37 *1:18 *1:19 0.830914
38 *1:19 *21:A 1.05936
39 *1:14 *1:20 1.09092
40 *1:20 *22:A1 0.989072
41 *1:11 *1:21 1.16068
42 *1:21 *23:B 0.962383
43 *1:21 *1:22 1.0748
44 *1:22 *24:A 0.691238
45 *1:13 *1:23 0.858951
46 *1:23 *25:A 0.839597
*END
