*SPEF "ieee 1481-1999"
*DESIGN "case_s07_2059173_heavy_fast"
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

*PORTS
in I

*D_NET *1 0.0782678
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00803638
2 *1:1 0.0100737
3 *3:A 0.00365386
4 *1:2 0.00755968
5 *4:A 0.00316633
6 *1:3 0.00695189
7 *5:B1 0.00344658
8 *1:4 0.010381
9 *6:B1 0.00310013
10 *1:5 0.0035928
11 *7:A2 0.00252475
12 *1:6 0.00466252
13 *8:A 0.00182064
14 *1:7 0.00610437
15 *9:B1 0.00319321
*RES
1 *2:Y *1:1 5.2561
2 *1:1 *3:A 6.29908
3 *2:Y *1:2 2.55522
4 *1:2 *4:A 5.4586
5 *2:Y *1:3 6.04299
6 *1:3 *5:B1 5.94172
7 *1:1 *1:4 5.8113
8 *1:4 *6:B1 5.34447
9 *1:4 *1:5 1.84126
10 *1:5 *7:A2 4.35254
11 *1:4 *1:6 4.89927
12 *1:6 *8:A 3.13869
13 *1:2 *1:7 5.01869
14 *1:7 *9:B1 5.50494
*END
