*SPEF "ieee 1481-1999"
*DESIGN "case_s16_812710"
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

*PORTS
in I

*D_NET *1 0.139378
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A I *D sky130_fd_sc_hd__inv_1
*I *16:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *17:B I *D sky130_fd_sc_hd__nand2_1
*I *18:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0105944
2 *1:1 0.0126189
3 *3:A 0.00172833
4 *1:2 0.00735761
5 *4:A 0.00178872
6 *1:3 0.00986659
7 *5:A 0.00191413
8 *1:4 0.00447612
9 *6:A 0.00282426
10 *1:5 0.0057245
11 *7:A 0.00215718
12 *1:6 0.00596951
13 *8:B 0.00164258
14 *1:7 0.00661323
15 *9:A 0.00304806
16 *1:8 0.00495512
17 *10:B1 0.00176859
18 *1:9 0.00673366
19 *11:A 0.00214332
20 *1:10 0.00243479
21 *12:B1 0.00100709
22 *1:11 0.00566995
23 *13:A2 0.00142605
24 *1:12 0.00589516
25 *14:A2 0.00141158
26 *1:13 0.0051065
27 *15:A 0.00277879
28 *1:14 0.00386964
29 *16:A2 0.0014766
30 *1:15 0.00579608
31 *17:B 0.00275436
32 *1:16 0.00370108
33 *18:A2 0.002126
*RES
1 *2:Y *1:1 52.9022
2 *1:1 *3:A 36.4197
3 *2:Y *1:2 68.2986
4 *1:2 *4:A 37.692
5 *2:Y *1:3 67.2379
6 *1:3 *5:A 40.3348
7 *2:Y *1:4 34.8082
8 *1:4 *6:A 59.5132
9 *1:1 *1:5 51.3975
10 *1:5 *7:A 45.4563
11 *1:1 *1:6 61.0929
12 *1:6 *8:B 34.6126
13 *1:5 *1:7 23.7735
14 *1:7 *9:A 64.2291
15 *1:3 *1:8 67.147
16 *1:8 *10:B1 37.268
17 *1:7 *1:9 51.3522
18 *1:9 *11:A 45.1643
19 *1:6 *1:10 30.0848
20 *1:10 *12:B1 21.2214
21 *1:9 *1:11 45.3759
22 *1:11 *13:A2 30.0499
23 *1:11 *1:12 44.0521
24 *1:12 *14:A2 29.745
25 *1:2 *1:13 49.0499
26 *1:13 *15:A 58.555
27 *1:12 *1:14 50.4265
28 *1:14 *16:A2 31.115
29 *1:1 *1:15 64.0956
30 *1:15 *17:B 58.0401
31 *1:3 *1:16 33.1903
32 *1:16 *18:A2 44.7994
*END
