*SPEF "ieee 1481-1999"
*DESIGN "case_s12_2096138_heavy_slow"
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

*D_NET *1 0.24425
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:A I *D sky130_fd_sc_hd__inv_1
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:A I *D sky130_fd_sc_hd__inv_4
*I *13:A I *D sky130_fd_sc_hd__inv_8
*I *14:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.00626251
2 *1:1 0.0193531
3 *3:A 0.0045838
4 *1:2 0.0244065
5 *4:A 0.00372786
6 *1:3 0.0193097
7 *5:B1 0.00388101
8 *1:4 0.00975161
9 *6:B 0.00322628
10 *1:5 0.0138184
11 *7:A1 0.00362703
12 *1:6 0.0193275
13 *8:A 0.00696719
14 *1:7 0.00678188
15 *9:A 0.00385618
16 *1:8 0.0143198
17 *10:A 0.00841111
18 *1:9 0.0151595
19 *11:A 0.00715683
20 *1:10 0.0136638
21 *12:A 0.00619743
22 *1:11 0.00913109
23 *13:A 0.00360673
24 *1:12 0.0122225
25 *14:A 0.00550091
*RES
1 *2:Y *1:1 58.8488
2 *1:1 *3:A 96.5904
3 *1:1 *1:2 53.2182
4 *1:2 *4:A 78.5538
5 *1:2 *1:3 56.5597
6 *1:3 *5:B1 81.7812
7 *1:1 *1:4 137.502
8 *1:4 *6:B 67.9846
9 *2:Y *1:5 73.1155
10 *1:5 *7:A1 76.4292
11 *1:3 *1:6 144.047
12 *1:6 *8:A 146.813
13 *1:1 *1:7 61.6508
14 *1:7 *9:A 81.2578
15 *1:3 *1:8 124.508
16 *1:8 *10:A 177.24
17 *1:2 *1:9 168.632
18 *1:9 *11:A 150.81
19 *1:2 *1:10 157.332
20 *1:10 *12:A 130.593
21 *1:6 *1:11 116.41
22 *1:11 *13:A 76.0014
23 *1:5 *1:12 141.638
24 *1:12 *14:A 115.916
*END
