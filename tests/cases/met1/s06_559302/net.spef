*SPEF "ieee 1481-1999"
*DESIGN "case_s06_559302"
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

*PORTS
in I

*D_NET *1 0.046903
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.00384858
2 *1:1 0.00946884
3 *3:A 0.00214083
4 *1:2 0.00520451
5 *4:B 0.00299904
6 *1:3 0.00399313
7 *5:B1 0.00156442
8 *1:4 0.00558123
9 *6:A2 0.00298848
10 *1:5 0.00412936
11 *7:A 0.0014924
12 *1:6 0.00230136
13 *8:A 0.00119082
*RES
1 *2:Y *1:1 25.5314
2 *1:1 *3:A 45.1118
3 *1:1 *1:2 23.0723
4 *1:2 *4:B 63.1962
5 *1:1 *1:3 51.1781
6 *1:3 *5:B1 32.9657
7 *1:1 *1:4 54.6348
8 *1:4 *6:A2 62.9736
9 *2:Y *1:5 55.5663
10 *1:5 *7:A 31.4481
11 *1:2 *1:6 23.4016
12 *1:6 *8:A 25.0931
*END
