*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2561897_shielded_fast_x1"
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

*D_NET *1 0.14135
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.0112645
2 *1:1 0.0204635
3 *3:A 0.00688784
4 *1:2 0.0138131
5 *4:A 0.00701652
6 *1:3 0.00890877
7 *5:A 0.00437331
8 *1:4 0.0118323
9 *6:A2 0.00323328
10 *1:5 0.00699022
11 *7:A2 0.00200242
12 *1:6 0.0068771
13 *8:A 0.00228783
14 *1:7 0.0159647
15 *9:A 0.00658117
16 *1:8 0.00932148
17 *10:A 0.00353232
*RES
1 *2:Y *1:1 85.3936
2 *1:1 *3:A 145.141
3 *2:Y *1:2 46.5131
4 *1:2 *4:A 147.853
5 *1:1 *1:3 95.5717
6 *1:3 *5:A 92.155
7 *2:Y *1:4 105.46
8 *1:4 *6:A2 68.1321
9 *1:1 *1:5 105.103
10 *1:5 *7:A2 42.1953
11 *1:2 *1:6 96.7056
12 *1:6 *8:A 48.2094
13 *1:4 *1:7 75.7404
14 *1:7 *9:A 138.679
15 *1:7 *1:8 121.99
16 *1:8 *10:A 74.4334
*END
