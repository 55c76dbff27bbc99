*SPEF "ieee 1481-1999"
*DESIGN "case_s12_2133103_heavy_fast"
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

*D_NET *1 0.144619
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A I *D sky130_fd_sc_hd__inv_8
*I *10:A I *D sky130_fd_sc_hd__inv_2
*I *11:A I *D sky130_fd_sc_hd__inv_2
*I *12:A I *D sky130_fd_sc_hd__inv_8
*I *13:B I *D sky130_fd_sc_hd__nand2_1
*I *14:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.011519
2 *1:1 0.0109591
3 *3:B 0.0030566
4 *1:2 0.0106293
5 *4:B1 0.00399583
6 *1:3 0.00618194
7 *5:B1 0.00458917
8 *1:4 0.0130641
9 *6:A 0.00376495
10 *1:5 0.00571002
11 *7:A 0.00273994
12 *1:6 0.00504324
13 *8:A 0.0029721
14 *1:7 0.00966734
15 *9:A 0.00130438
16 *1:8 0.00944693
17 *10:A 0.00472672
18 *1:9 0.00488687
19 *11:A 0.00338647
20 *1:10 0.00503403
21 *12:A 0.00296547
22 *1:11 0.00734593
23 *13:B 0.00280352
24 *1:12 0.00584764
25 *14:A1 0.00297865
*RES
1 *2:Y *1:1 5.79268
2 *1:1 *3:B 5.26942
3 *2:Y *1:2 5.11929
4 *1:2 *4:B1 6.88861
5 *1:2 *1:3 2.74586
6 *1:3 *5:B1 7.91149
7 *2:Y *1:4 3.82595
8 *1:4 *6:A 6.49058
9 *2:Y *1:5 5.12027
10 *1:5 *7:A 4.72351
11 *1:2 *1:6 3.57053
12 *1:6 *8:A 5.12375
13 *1:4 *1:7 7.25937
14 *1:7 *9:A 2.24869
15 *1:7 *1:8 4.57132
16 *1:8 *10:A 8.14862
17 *1:7 *1:9 2.58662
18 *1:9 *11:A 5.8381
19 *1:8 *1:10 3.56609
20 *1:10 *12:A 5.11231
21 *1:1 *1:11 7.83088
22 *1:11 *13:B 4.83313
23 *1:4 *1:12 4.946
24 *1:12 *14:A1 5.13503
*END
