*SPEF "ieee 1481-1999"
*DESIGN "case_s12_297975"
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

*PORTS
in I

*D_NET *1 0.805118
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_8
*I *8:A I *D sky130_fd_sc_hd__inv_2
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:A I *D sky130_fd_sc_hd__inv_2
*I *12:A I *D sky130_fd_sc_hd__inv_1
*I *13:A I *D sky130_fd_sc_hd__inv_1
*I *14:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.04395
2 *1:1 0.0930275
3 *3:B1 0.0119873
4 *1:2 0.0858092
5 *4:A 0.0257691
6 *1:3 0.0266475
7 *5:A 0.0114128
8 *1:4 0.0450068
9 *6:A 0.0184689
10 *1:5 0.0426589
11 *7:A 0.014912
12 *1:6 0.0835446
13 *8:A 0.0223814
14 *1:7 0.0299109
15 *9:A1 0.0150508
16 *1:8 0.0319852
17 *10:A 0.0107462
18 *1:9 0.0297084
19 *11:A 0.0181199
20 *1:10 0.0324604
21 *12:A 0.0187293
22 *1:11 0.0419832
23 *13:A 0.0203582
24 *1:12 0.0213783
25 *14:B1 0.00911164
*RES
1 *2:Y *1:1 25.4954
2 *1:1 *3:B1 20.6655
3 *1:1 *1:2 40.6077
4 *1:2 *4:A 44.4246
5 *2:Y *1:3 26.2638
6 *1:3 *5:A 19.6751
7 *1:1 *1:4 45.7499
8 *1:4 *6:A 31.8394
9 *1:1 *1:5 27.8562
10 *1:5 *7:A 25.7076
11 *2:Y *1:6 24.0084
12 *1:6 *8:A 38.5845
13 *1:2 *1:7 25.618
14 *1:7 *9:A1 25.9468
15 *1:6 *1:8 36.6149
16 *1:8 *10:A 18.526
17 *1:5 *1:9 19.978
18 *1:9 *11:A 31.2378
19 *1:6 *1:10 23.6717
20 *1:10 *12:A 32.2884
21 *1:2 *1:11 37.2804
22 *1:11 *13:A 35.0964
23 *1:6 *1:12 21.1471
24 *1:12 *14:B1 15.708
*END
