*SPEF "ieee 1481-1999"
*DESIGN "case_s23_456355"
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

*D_NET *1 0.0350207
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A I *D sky130_fd_sc_hd__inv_4
*I *10:A I *D sky130_fd_sc_hd__inv_4
*I *11:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_1
*I *13:A I *D sky130_fd_sc_hd__inv_4
*I *14:A I *D sky130_fd_sc_hd__inv_2
*I *15:A I *D sky130_fd_sc_hd__inv_2
*I *16:A I *D sky130_fd_sc_hd__nand2_1
*I *17:A I *D sky130_fd_sc_hd__inv_4
*I *18:A I *D sky130_fd_sc_hd__inv_8
*I *19:A I *D sky130_fd_sc_hd__inv_1
*I *20:B I *D sky130_fd_sc_hd__nand2_1
*I *21:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *22:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *23:A I *D sky130_fd_sc_hd__inv_2
*I *24:A I *D sky130_fd_sc_hd__inv_8
*I *25:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.000863797
2 *1:1 0.00171345
3 *3:B1 0.000290759
4 *1:2 0.00127745
5 *4:A 0.000224398
6 *1:3 0.00066179
7 *5:A 0.000335584
8 *1:4 0.00232848
9 *6:B1 0.000548713
10 *1:5 0.00115546
11 *7:A 0.000508958
12 *1:6 0.00149274
13 *8:A 0.000395515
14 *1:7 0.00144618
15 *9:A 0.000290068
16 *1:8 0.000672828
17 *10:A 0.000468151
18 *1:9 0.000671147
19 *11:A1 0.000342199
20 *1:10 0.00278884
21 *12:A 0.000479627
22 *1:11 0.001322
23 *13:A 0.000255451
24 *1:12 0.00152049
25 *14:A 0.000243154
26 *1:13 0.00173326
27 *15:A 0.000249341
28 *1:14 0.000748482
29 *16:A 0.000210725
30 *1:15 0.000966586
31 *17:A 0.000454706
32 *1:16 0.000629089
33 *18:A 0.000226317
34 *1:17 0.000488797
35 *19:A 0.000188116
36 *1:18 0.000836327
37 *20:B 0.000293457
38 *1:19 0.000806593
39 *21:A2 0.000335232
40 *1:20 0.000744431
41 *22:A2 0.00032736
42 *1:21 0.000813366
43 *23:A 0.000377243
44 *1:22 0.00059123
45 *24:A 0.000188672
46 *1:23 0.000973188
47 *25:A 0.000540921
*RES
1 *2:Y *1:1 0.803186
2 *1:1 *3:B1 0.501253
3 *2:Y *1:2 0.685956
4 *1:2 *4:A 0.38685
5 *1:2 *1:3 0.562362
6 *1:3 *5:A 0.57853
7 *1:1 *1:4 0.746136
8 *1:4 *6:B1 0.945953
9 *1:4 *1:5 0.761684
10 *1:5 *7:A 0.877417
11 *1:4 *1:6 0.96449
12 *1:6 *8:A 0.681849
13 *1:4 *1:7 0.595925
14 *1:7 *9:A 0.500062
15 *1:5 *1:8 0.352853
16 *1:8 *10:A 0.807068
17 *1:2 *1:9 0.567089
18 *1:9 *11:A1 0.589934
19 *1:7 *1:10 0.959287
20 *1:10 *12:A 0.826853
21 *1:7 *1:11 0.43786
22 *1:11 *13:A 0.440384
23 *1:10 *1:12 0.762868
24 *1:12 *14:A 0.419186
25 *1:1 *1:13 0.903318
26 *1:13 *15:A 0.429851
27 *1:6 *1:14 0.927066
28 *1:14 *16:A 0.363279
29 *1:11 *1:15 0.882456
30 *1:15 *17:A 0.783889
31 *1:10 *1:16 0.694358
32 *1:16 *18:A 0.39016
33 *1:11 *1:17 0.518358
34 *1:17 *19:A 0.324302
35 *1:13 *1:18 0.93588
36 *1:18 *20:B 0.505906
37 *1:10 *1:19 0.812602
38 *1:19 *21:A2 0.577922
39 *1:13 *1:20 0.719009
40 *1:20 *22:A2 0.564352
41 *1:10 *1:21 0.751854
42 *1:21 *23:A 0.650347
43 *1:12 *1:22 0.693991
44 *1:22 *24:A 0.32526
45 *1:12 *1:23 0.745206
46 *1:23 *25:A 0.932521
*END
