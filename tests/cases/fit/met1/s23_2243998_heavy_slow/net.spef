*SPEF "ieee 1481-1999"
*DESIGN "case_s23_2243998_heavy_slow"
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

*D_NET *1 1.07649
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__inv_4
*I *14:B I *D sky130_fd_sc_hd__nand2_1
*I *15:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *16:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A I *D sky130_fd_sc_hd__inv_2
*I *18:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *20:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *21:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *22:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *23:B I *D sky130_fd_sc_hd__nand2_1
*I *24:A I *D sky130_fd_sc_hd__inv_8
*I *25:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0693956
2 *1:1 0.0301561
3 *3:A 0.00999365
4 *1:2 0.0882551
5 *4:A2 0.0070111
6 *1:3 0.0288185
7 *5:B1 0.0111847
8 *1:4 0.0363526
9 *6:B 0.017642
10 *1:5 0.0245958
11 *7:B1 0.0189641
12 *1:6 0.0323682
13 *8:A 0.008602
14 *1:7 0.0442651
15 *9:A 0.0106821
16 *1:8 0.0442439
17 *10:A1 0.00939249
18 *1:9 0.034825
19 *11:B1 0.0156425
20 *1:10 0.0344425
21 *12:B1 0.0117138
22 *1:11 0.0232661
23 *13:A 0.016921
24 *1:12 0.043297
25 *14:B 0.00832827
26 *1:13 0.0180867
27 *15:A1 0.0128921
28 *1:14 0.0299204
29 *16:A2 0.012742
30 *1:15 0.0177198
31 *17:A 0.0105685
32 *1:16 0.0245604
33 *18:A2 0.0121373
34 *1:17 0.0256915
35 *19:A1 0.0150188
36 *1:18 0.0341098
37 *20:B1 0.00995574
38 *1:19 0.0253811
39 *21:A2 0.00770192
40 *1:20 0.0288946
41 *22:A1 0.00622814
42 *1:21 0.0216426
43 *23:B 0.00921608
44 *1:22 0.0317539
45 *24:A 0.0138672
46 *1:23 0.0204877
47 *25:B 0.00755938
*RES
1 *2:Y *1:1 306.194
2 *1:1 *3:A 210.587
3 *2:Y *1:2 347.367
4 *1:2 *4:A2 147.739
5 *1:2 *1:3 220.889
6 *1:3 *5:B1 235.685
7 *1:2 *1:4 394.273
8 *1:4 *6:B 371.754
9 *1:1 *1:5 118.672
10 *1:5 *7:B1 399.614
11 *2:Y *1:6 159.417
12 *1:6 *8:A 181.262
13 *1:6 *1:7 341.388
14 *1:7 *9:A 225.095
15 *1:7 *1:8 150.5
16 *1:8 *10:A1 197.92
17 *1:2 *1:9 404.217
18 *1:9 *11:B1 329.62
19 *1:2 *1:10 345.238
20 *1:10 *12:B1 246.835
21 *1:10 *1:11 133.704
22 *1:11 *13:A 356.562
23 *1:8 *1:12 337.994
24 *1:12 *14:B 175.494
25 *1:8 *1:13 109.462
26 *1:13 *15:A1 271.663
27 *1:12 *1:14 137.09
28 *1:14 *16:A2 268.501
29 *1:3 *1:15 150.692
30 *1:15 *17:A 222.701
31 *1:12 *1:16 261.781
32 *1:16 *18:A2 255.758
33 *1:14 *1:17 224.895
34 *1:17 *19:A1 316.479
35 *1:8 *1:18 136.439
36 *1:18 *20:B1 209.789
37 *1:18 *1:19 372.538
38 *1:19 *21:A2 162.296
39 *1:7 *1:20 215.776
40 *1:20 *22:A1 131.24
41 *1:20 *1:21 261.854
42 *1:21 *23:B 194.202
43 *2:Y *1:22 376.909
44 *1:22 *24:A 292.212
45 *2:Y *1:23 272.427
46 *1:23 *25:B 159.292
*END
