*SPEF "ieee 1481-1999"
*DESIGN "case_s23_2236605_heavy_fast"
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

*D_NET *1 0.969561
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *12:B I *D sky130_fd_sc_hd__nand2_1
*I *13:A I *D sky130_fd_sc_hd__inv_4
*I *14:A I *D sky130_fd_sc_hd__inv_4
*I *15:A I *D sky130_fd_sc_hd__inv_2
*I *16:B I *D sky130_fd_sc_hd__nand2_1
*I *17:A I *D sky130_fd_sc_hd__inv_1
*I *18:A I *D sky130_fd_sc_hd__inv_1
*I *19:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *20:A I *D sky130_fd_sc_hd__inv_8
*I *21:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *22:A I *D sky130_fd_sc_hd__inv_2
*I *23:A I *D sky130_fd_sc_hd__inv_4
*I *24:A I *D sky130_fd_sc_hd__inv_1
*I *25:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0381272
2 *1:1 0.0423284
3 *3:A 0.0155527
4 *1:2 0.024355
5 *4:B 0.00724549
6 *1:3 0.0341913
7 *5:A 0.00429473
8 *1:4 0.0446013
9 *6:A2 0.0143887
10 *1:5 0.0238787
11 *7:A 0.0107333
12 *1:6 0.0530038
13 *8:A 0.00998584
14 *1:7 0.0375196
15 *9:A 0.00938743
16 *1:8 0.0577215
17 *10:A1 0.0123585
18 *1:9 0.0254737
19 *11:A2 0.0129978
20 *1:10 0.0178424
21 *12:B 0.0120519
22 *1:11 0.0181944
23 *13:A 0.0108752
24 *1:12 0.0335948
25 *14:A 0.00718062
26 *1:13 0.0229643
27 *15:A 0.012217
28 *1:14 0.036334
29 *16:B 0.0146012
30 *1:15 0.0367513
31 *17:A 0.0052121
32 *1:16 0.0198618
33 *18:A 0.00830003
34 *1:17 0.0222162
35 *19:A2 0.0142528
36 *1:18 0.0247929
37 *20:A 0.0111027
38 *1:19 0.0307183
39 *21:A1 0.0158498
40 *1:20 0.0147861
41 *22:A 0.00538852
42 *1:21 0.0149424
43 *23:A 0.00481403
44 *1:22 0.0299561
45 *24:A 0.0156398
46 *1:23 0.020364
47 *25:B1 0.0106109
*RES
1 *2:Y *1:1 209.751
2 *1:1 *3:A 327.728
3 *2:Y *1:2 100.603
4 *1:2 *4:B 152.678
5 *1:1 *1:3 212.857
6 *1:3 *5:A 90.499
7 *2:Y *1:4 306.315
8 *1:4 *6:A2 303.201
9 *1:1 *1:5 141.613
10 *1:5 *7:A 226.173
11 *2:Y *1:6 186.752
12 *1:6 *8:A 210.423
13 *1:6 *1:7 249.627
14 *1:7 *9:A 197.813
15 *1:5 *1:8 135.39
16 *1:8 *10:A1 260.42
17 *1:3 *1:9 262.895
18 *1:9 *11:A2 273.891
19 *1:4 *1:10 122.018
20 *1:10 *12:B 253.958
21 *1:3 *1:11 154.231
22 *1:11 *13:A 229.164
23 *1:7 *1:12 343.177
24 *1:12 *14:A 151.311
25 *1:6 *1:13 226.469
26 *1:13 *15:A 257.438
27 *1:2 *1:14 259.931
28 *1:14 *16:B 307.678
29 *1:4 *1:15 208.309
30 *1:15 *17:A 109.83
31 *1:6 *1:16 243.631
32 *1:16 *18:A 174.899
33 *1:15 *1:17 167.807
34 *1:17 *19:A2 300.336
35 *1:15 *1:18 288.483
36 *1:18 *20:A 233.957
37 *1:8 *1:19 313.31
38 *1:19 *21:A1 333.989
39 *1:14 *1:20 198.027
40 *1:20 *22:A 113.548
41 *1:12 *1:21 213.426
42 *1:21 *23:A 101.442
43 *1:8 *1:22 301.675
44 *1:22 *24:A 329.563
45 *1:8 *1:23 205.518
46 *1:23 *25:B1 223.594
*END
