*SPEF "ieee 1481-1999"
*DESIGN "case_s18_844386"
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

*PORTS
in I

*D_NET *1 0.118759
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:B I *D sky130_fd_sc_hd__nand2_1
*I *12:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *13:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__nand2_1
*I *15:A I *D sky130_fd_sc_hd__inv_2
*I *16:A I *D sky130_fd_sc_hd__inv_4
*I *17:A I *D sky130_fd_sc_hd__inv_8
*I *18:A I *D sky130_fd_sc_hd__inv_2
*I *19:A I *D sky130_fd_sc_hd__inv_4
*I *20:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00404312
2 *1:1 0.0112005
3 *3:A1 0.00203849
4 *1:2 0.00456225
5 *4:B 0.000913206
6 *1:3 0.00750064
7 *5:A1 0.00249173
8 *1:4 0.00788675
9 *6:A 0.00128464
10 *1:5 0.00561058
11 *7:A 0.00199085
12 *1:6 0.00453686
13 *8:A2 0.000709709
14 *1:7 0.00307492
15 *9:A2 0.00161842
16 *1:8 0.00264765
17 *10:A 0.00135274
18 *1:9 0.00303255
19 *11:B 0.00145309
20 *1:10 0.00378975
21 *12:A2 0.00196994
22 *1:11 0.00227751
23 *13:B1 0.000815105
24 *1:12 0.00454392
25 *14:A 0.00250536
26 *1:13 0.00479064
27 *15:A 0.00259768
28 *1:14 0.0038275
29 *16:A 0.0018084
30 *1:15 0.00556894
31 *17:A 0.00200132
32 *1:16 0.00196582
33 *18:A 0.00116619
34 *1:17 0.00452955
35 *19:A 0.00193975
36 *1:18 0.00296911
37 *20:A2 0.00174343
*RES
1 *2:Y *1:1 21.5249
2 *1:1 *3:A1 42.9554
3 *1:1 *1:2 27.5435
4 *1:2 *4:B 19.2432
5 *1:1 *1:3 20.9909
6 *1:3 *5:A1 52.506
7 *1:1 *1:4 35.1485
8 *1:4 *6:A 27.07
9 *1:4 *1:5 33.7287
10 *1:5 *7:A 41.9515
11 *2:Y *1:6 32.9806
12 *1:6 *8:A2 14.9551
13 *2:Y *1:7 30.6917
14 *1:7 *9:A2 34.1035
15 *1:4 *1:8 27.2864
16 *1:8 *10:A 28.5052
17 *1:1 *1:9 33.2825
18 *1:9 *11:B 30.6197
19 *1:3 *1:10 38.3472
20 *1:10 *12:A2 41.5107
21 *1:6 *1:11 30.8159
22 *1:11 *13:B1 17.176
23 *1:4 *1:12 42.9569
24 *1:12 *14:A 52.7932
25 *1:3 *1:13 46.2102
26 *1:13 *15:A 54.7387
27 *1:5 *1:14 42.5466
28 *1:14 *16:A 38.1069
29 *1:2 *1:15 49.3495
30 *1:15 *17:A 42.1721
31 *1:6 *1:16 16.8498
32 *1:16 *18:A 24.5741
33 *1:1 *1:17 54.5724
34 *1:17 *19:A 40.8747
35 *1:15 *1:18 25.8276
36 *1:18 *20:A2 36.7378
*END
