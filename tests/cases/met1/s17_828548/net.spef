*SPEF "ieee 1481-1999"
*DESIGN "case_s17_828548"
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

*D_NET *1 0.109728
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__inv_8
*I *14:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *15:B I *D sky130_fd_sc_hd__nand2_1
*I *16:A I *D sky130_fd_sc_hd__nand2_1
*I *17:A I *D sky130_fd_sc_hd__inv_1
*I *18:A I *D sky130_fd_sc_hd__nand2_1
*I *19:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.00624899
2 *1:1 0.00615628
3 *3:A 0.00194536
4 *1:2 0.00409432
5 *4:A 0.000852343
6 *1:3 0.00933225
7 *5:B 0.00163838
8 *1:4 0.0037023
9 *6:A 0.00217968
10 *1:5 0.00411673
11 *7:A 0.00134369
12 *1:6 0.00704831
13 *8:A1 0.00228767
14 *1:7 0.00602076
15 *9:A 0.00209128
16 *1:8 0.00552477
17 *10:A1 0.00172249
18 *1:9 0.00237764
19 *11:B1 0.00111715
20 *1:10 0.00377294
21 *12:A2 0.00134159
22 *1:11 0.00340769
23 *13:A 0.00160282
24 *1:12 0.0049823
25 *14:A1 0.00156893
26 *1:13 0.00295604
27 *15:B 0.00091349
28 *1:14 0.00288414
29 *16:A 0.0014875
30 *1:15 0.00350916
31 *17:A 0.00181357
32 *1:16 0.00304206
33 *18:A 0.00199266
34 *1:17 0.00353433
35 *19:A 0.00111828
*RES
1 *2:Y *1:1 16.6705
2 *1:1 *3:A 40.9929
3 *2:Y *1:2 38.8853
4 *1:2 *4:A 17.9607
5 *2:Y *1:3 49.5625
6 *1:3 *5:B 34.5241
7 *1:3 *1:4 32.0849
8 *1:4 *6:A 45.9304
9 *1:3 *1:5 43.3974
10 *1:5 *7:A 28.3143
11 *1:1 *1:6 27.2923
12 *1:6 *8:A1 48.2062
13 *1:1 *1:7 44.7702
14 *1:7 *9:A 44.0677
15 *1:3 *1:8 37.0813
16 *1:8 *10:A1 36.2965
17 *2:Y *1:9 26.5613
18 *1:9 *11:B1 23.5407
19 *1:5 *1:10 15.0364
20 *1:10 *12:A2 28.2701
21 *1:7 *1:11 38.0323
22 *1:11 *13:A 33.7749
23 *1:10 *1:12 36.1973
24 *1:12 *14:A1 33.0608
25 *1:8 *1:13 43.0409
26 *1:13 *15:B 19.2492
27 *1:2 *1:14 29.43
28 *1:14 *16:A 31.3449
29 *1:12 *1:15 35.7295
30 *1:15 *17:A 38.2158
31 *1:6 *1:16 22.1132
32 *1:16 *18:A 41.9896
33 *1:6 *1:17 50.9113
34 *1:17 *19:A 23.5645
*END
