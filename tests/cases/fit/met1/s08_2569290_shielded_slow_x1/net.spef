*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2569290_shielded_slow_x1"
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

*D_NET *1 1.06254
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:A I *D sky130_fd_sc_hd__inv_4
*I *10:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0654449
2 *1:1 0.0786406
3 *3:A1 0.0190847
4 *1:2 0.182174
5 *4:A 0.0266748
6 *1:3 0.0945134
7 *5:A 0.0230699
8 *1:4 0.0732431
9 *6:A 0.0524731
10 *1:5 0.0712636
11 *7:B 0.0351056
12 *1:6 0.171068
13 *8:A 0.0588883
14 *1:7 0.0113045
15 *9:A 0.00764484
16 *1:8 0.0725023
17 *10:A 0.0194421
*RES
1 *2:Y *1:1 1254.97
2 *1:1 *3:A1 402.156
3 *2:Y *1:2 124.094
4 *1:2 *4:A 562.095
5 *1:2 *1:3 1067.8
6 *1:3 *5:A 486.132
7 *1:3 *1:4 437.668
8 *1:4 *6:A 1105.72
9 *1:2 *1:5 761.925
10 *1:5 *7:B 739.75
11 *1:2 *1:6 1245.77
12 *1:6 *8:A 1240.9
13 *1:2 *1:7 77.1167
14 *1:7 *9:A 161.093
15 *1:6 *1:8 1118.09
16 *1:8 *10:A 409.686
*END
