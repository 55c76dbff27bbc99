*SPEF "ieee 1481-1999"
*DESIGN "case_s17_820629"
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

*PORTS
in I

*D_NET *1 0.0254535
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:A I *D sky130_fd_sc_hd__inv_2
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:A I *D sky130_fd_sc_hd__inv_4
*I *11:A I *D sky130_fd_sc_hd__inv_1
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__inv_2
*I *14:A I *D sky130_fd_sc_hd__inv_4
*I *15:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *16:A I *D sky130_fd_sc_hd__inv_2
*I *17:A I *D sky130_fd_sc_hd__inv_8
*I *18:B I *D sky130_fd_sc_hd__nand2_1
*I *19:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.00185511
2 *1:1 0.00123482
3 *3:A1 0.000389046
4 *1:2 0.000578844
5 *4:B 0.000286368
6 *1:3 0.000946358
7 *5:B 0.000445698
8 *1:4 0.000433575
9 *6:A 0.000238823
10 *1:5 0.000809927
11 *7:A 0.000314135
12 *1:6 0.00272827
13 *8:A 0.000532186
14 *1:7 0.00148047
15 *9:A 0.000402465
16 *1:8 0.00174286
17 *10:A 0.000396229
18 *1:9 0.00097424
19 *11:A 0.000442345
20 *1:10 0.000793851
21 *12:B1 0.000501435
22 *1:11 0.000927565
23 *13:A 0.000527301
24 *1:12 0.000640084
25 *14:A 0.000228585
26 *1:13 0.000706095
27 *15:A2 0.000461341
28 *1:14 0.000657251
29 *16:A 0.000424071
30 *1:15 0.000749074
31 *17:A 0.000198176
32 *1:16 0.000960416
33 *18:B 0.000439243
34 *1:17 0.000750586
35 *19:A 0.000256685
*RES
1 *2:Y *1:1 3.94904
2 *1:1 *3:A1 8.19803
3 *2:Y *1:2 6.1631
4 *1:2 *4:B 6.03437
5 *2:Y *1:3 4.4993
6 *1:3 *5:B 9.3918
7 *2:Y *1:4 4.10383
8 *1:4 *6:A 5.0325
9 *2:Y *1:5 10.4474
10 *1:5 *7:A 6.6195
11 *2:Y *1:6 9.92846
12 *1:6 *8:A 11.2143
13 *1:6 *1:7 11.1072
14 *1:7 *9:A 8.48078
15 *1:1 *1:8 8.95965
16 *1:8 *10:A 8.34939
17 *1:3 *1:9 6.05067
18 *1:9 *11:A 9.32114
19 *1:6 *1:10 6.16182
20 *1:10 *12:B1 10.5663
21 *1:8 *1:11 8.43442
22 *1:11 *13:A 11.1113
23 *1:6 *1:12 8.67117
24 *1:12 *14:A 4.81676
25 *1:9 *1:13 5.15748
26 *1:13 *15:A2 9.72144
27 *1:1 *1:14 4.91359
28 *1:14 *16:A 8.93608
29 *1:7 *1:15 11.6086
30 *1:15 *17:A 4.176
31 *1:8 *1:16 10.9822
32 *1:16 *18:B 9.25579
33 *1:6 *1:17 10.4075
34 *1:17 *19:A 5.4089
*END
