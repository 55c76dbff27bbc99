*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2665399_shielded_fast_x15"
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

*D_NET *1 0.641505
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_8
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0613068
2 *1:1 0.118189
3 *3:A1 0.00307926
4 *1:2 0.087464
5 *4:A1 0.00344234
6 *1:3 0.0104021
7 *5:B 0.0045247
8 *1:4 0.00805969
9 *6:A 0.00417209
10 *1:5 0.101056
11 *7:B 0.0069139
12 *1:6 0.0119785
13 *8:A1 0.00563265
14 *1:7 0.00968653
15 *9:A 0.00661678
16 *1:8 0.134085
17 *10:B1 0.064896
*RES
1 *2:Y *1:1 1168.01
2 *1:1 *3:A1 64.8865
3 *1:1 *1:2 1175.67
4 *1:2 *4:A1 72.5374
5 *2:Y *1:3 123.85
6 *1:3 *5:B 95.345
7 *1:1 *1:4 81.9201
8 *1:4 *6:A 87.9147
9 *1:2 *1:5 525.808
10 *1:5 *7:B 145.691
11 *1:2 *1:6 69.0345
12 *1:6 *8:A1 118.692
13 *1:6 *1:7 64.6862
14 *1:7 *9:A 139.43
15 *1:5 *1:8 1457.97
16 *1:8 *10:B1 1367.5
*END
