*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2658006_shielded_slow_x13"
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

*PORTS
in I

*D_NET *1 0.829284
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__nand2_1
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.12268
2 *1:1 0.252632
3 *3:A 0.106338
4 *1:2 0.0374562
5 *4:A 0.018575
6 *1:3 0.0408516
7 *5:A2 0.0157115
8 *1:4 0.030767
9 *6:A 0.0166468
10 *1:5 0.0200173
11 *7:A2 0.0120663
12 *1:6 0.0452964
13 *8:A2 0.0160136
14 *1:7 0.0261132
15 *9:A 0.0181911
16 *1:8 0.0317435
17 *10:B1 0.0181847
*RES
1 *2:Y *1:1 2418.2
2 *1:1 *3:A 2240.76
3 *1:1 *1:2 165.656
4 *1:2 *4:A 391.415
5 *1:2 *1:3 232.212
6 *1:3 *5:A2 331.074
7 *1:3 *1:4 297.543
8 *1:4 *6:A 350.783
9 *1:1 *1:5 167.544
10 *1:5 *7:A2 254.263
11 *1:1 *1:6 331.34
12 *1:6 *8:A2 337.44
13 *2:Y *1:7 166.937
14 *1:7 *9:A 383.324
15 *1:6 *1:8 285.712
16 *1:8 *10:B1 383.191
*END
