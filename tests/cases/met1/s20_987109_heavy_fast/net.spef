*SPEF "ieee 1481-1999"
*DESIGN "case_s20_987109_heavy_fast"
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

*D_NET *1 0.284519
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__inv_2
*I *9:A I *D sky130_fd_sc_hd__nand2_1
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*I *11:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_8
*I *13:B I *D sky130_fd_sc_hd__nand2_1
*I *14:A I *D sky130_fd_sc_hd__inv_8
*I *15:A I *D sky130_fd_sc_hd__inv_8
*I *16:A I *D sky130_fd_sc_hd__nand2_1
*I *17:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *18:B I *D sky130_fd_sc_hd__nand2_1
*I *19:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *20:A I *D sky130_fd_sc_hd__inv_1
*I *21:B I *D sky130_fd_sc_hd__nand2_1
*I *22:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.0161618
2 *1:1 0.0189609
3 *3:A 0.00276345
4 *1:2 0.0127476
5 *4:A2 0.00509624
6 *1:3 0.0090709
7 *5:A1 0.00294561
8 *1:4 0.0210661
9 *6:A 0.004009
10 *1:5 0.0139889
11 *7:B 0.00276307
12 *1:6 0.00407945
13 *8:A 0.00148738
14 *1:7 0.0182755
15 *9:A 0.00454588
16 *1:8 0.00815999
17 *10:B 0.00389798
18 *1:9 0.0126592
19 *11:A1 0.00387085
20 *1:10 0.00407842
21 *12:A 0.0017928
22 *1:11 0.00586434
23 *13:B 0.00260886
24 *1:12 0.00755355
25 *14:A 0.00485774
26 *1:13 0.01053
27 *15:A 0.00248325
28 *1:14 0.00696162
29 *16:A 0.00297415
30 *1:15 0.00868936
31 *17:A2 0.00212964
32 *1:16 0.0084632
33 *18:B 0.00316205
34 *1:17 0.00727979
35 *19:B1 0.0041231
36 *1:18 0.00752144
37 *20:A 0.00287161
38 *1:19 0.00871799
39 *21:B 0.00489249
40 *1:20 0.00779286
41 *22:A 0.00262136
*RES
1 *2:Y *1:1 80.9353
2 *1:1 *3:A 58.2319
3 *2:Y *1:2 103.867
4 *1:2 *4:A2 107.389
5 *1:2 *1:3 57.3638
6 *1:3 *5:A1 62.0704
7 *2:Y *1:4 70.2239
8 *1:4 *6:A 84.4781
9 *1:1 *1:5 107.777
10 *1:5 *7:B 58.2237
11 *1:1 *1:6 54.6203
12 *1:6 *8:A 31.3423
13 *1:4 *1:7 90.4222
14 *1:7 *9:A 95.7912
15 *1:4 *1:8 89.8098
16 *1:8 *10:B 82.1386
17 *1:7 *1:9 73.4837
18 *1:9 *11:A1 81.567
19 *1:5 *1:10 48.1628
20 *1:10 *12:A 37.7782
21 *1:7 *1:11 68.5999
22 *1:11 *13:B 54.9742
23 *1:7 *1:12 56.8065
24 *1:12 *14:A 102.363
25 *2:Y *1:13 85.5373
26 *1:13 *15:A 52.3274
27 *1:13 *1:14 84.0245
28 *1:14 *16:A 62.6717
29 *1:3 *1:15 71.709
30 *1:15 *17:A2 44.8761
31 *1:9 *1:16 111.706
32 *1:16 *18:B 66.6311
33 *1:15 *1:17 66.5182
34 *1:17 *19:B1 86.8824
35 *1:1 *1:18 97.9819
36 *1:18 *20:A 60.5109
37 *1:5 *1:19 80.6114
38 *1:19 *21:B 103.095
39 *1:4 *1:20 108.974
40 *1:20 *22:A 55.2377
*END
