*SPEF "ieee 1481-1999"
*DESIGN "case_s20_907738"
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

*D_NET *1 0.0673579
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__inv_2
*I *9:A I *D sky130_fd_sc_hd__inv_4
*I *10:A I *D sky130_fd_sc_hd__inv_2
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:A I *D sky130_fd_sc_hd__inv_8
*I *13:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A I *D sky130_fd_sc_hd__inv_8
*I *16:A I *D sky130_fd_sc_hd__inv_2
*I *17:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *18:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *19:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *20:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *21:A I *D sky130_fd_sc_hd__inv_4
*I *22:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00480484
2 *1:1 0.00151359
3 *3:A2 0.00101573
4 *1:2 0.00363211
5 *4:B 0.000599132
6 *1:3 0.00217209
7 *5:A 0.000541953
8 *1:4 0.00303998
9 *6:A 0.000596791
10 *1:5 0.00510327
11 *7:B 0.000695369
12 *1:6 0.00195046
13 *8:A 0.00117479
14 *1:7 0.00275757
15 *9:A 0.0010014
16 *1:8 0.00264196
17 *10:A 0.000837242
18 *1:9 0.00271961
19 *11:A 0.000893453
20 *1:10 0.00174291
21 *12:A 0.000639531
22 *1:11 0.0015495
23 *13:B1 0.000715965
24 *1:12 0.00286988
25 *14:A2 0.00097804
26 *1:13 0.00201941
27 *15:A 0.0011066
28 *1:14 0.00285035
29 *16:A 0.00073149
30 *1:15 0.00204995
31 *17:B1 0.00108763
32 *1:16 0.00156618
33 *18:A2 0.000458101
34 *1:17 0.0010507
35 *19:B1 0.000468057
36 *1:18 0.00193348
37 *20:B1 0.00119457
38 *1:19 0.00172236
39 *21:A 0.00117681
40 *1:20 0.00137512
41 *22:A2 0.000379916
*RES
1 *2:Y *1:1 10.4909
2 *1:1 *3:A2 21.4036
3 *2:Y *1:2 23.2745
4 *1:2 *4:B 12.625
5 *2:Y *1:3 11.0998
6 *1:3 *5:A 11.4201
7 *2:Y *1:4 15.6346
8 *1:4 *6:A 12.5757
9 *1:2 *1:5 24.2918
10 *1:5 *7:B 14.6529
11 *1:2 *1:6 16.3449
12 *1:6 *8:A 24.7553
13 *1:5 *1:7 13.3284
14 *1:7 *9:A 21.1016
15 *2:Y *1:8 21.5137
16 *1:8 *10:A 17.6425
17 *1:5 *1:9 26.2035
18 *1:9 *11:A 18.8269
19 *1:3 *1:10 23.2506
20 *1:10 *12:A 13.4763
21 *1:5 *1:11 17.5643
22 *1:11 *13:B1 15.0869
23 *1:8 *1:12 16.5156
24 *1:12 *14:A2 20.6094
25 *2:Y *1:13 19.2347
26 *1:13 *15:A 23.3184
27 *1:7 *1:14 23.6779
28 *1:14 *16:A 15.414
29 *1:4 *1:15 20.2781
30 *1:15 *17:B1 22.9186
31 *1:12 *1:16 23.3495
32 *1:16 *18:A2 9.65317
33 *1:9 *1:17 12.2775
34 *1:17 *19:B1 9.86296
35 *1:4 *1:18 15.5704
36 *1:18 *20:B1 25.1721
37 *1:5 *1:19 11.4958
38 *1:19 *21:A 24.7979
39 *1:14 *1:20 20.9709
40 *1:20 *22:A2 8.00564
*END
