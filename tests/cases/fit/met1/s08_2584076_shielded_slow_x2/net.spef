*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2584076_shielded_slow_x2"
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

*D_NET *1 0.127264
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00921706
2 *1:1 0.0147455
3 *3:B 0.00226089
4 *1:2 0.00606981
5 *4:B 0.00361743
6 *1:3 0.0228208
7 *5:A2 0.00283027
8 *1:4 0.0158244
9 *6:A 0.00104486
10 *1:5 0.0146753
11 *7:A 0.00626373
12 *1:6 0.00715745
13 *8:A2 0.00333263
14 *1:7 0.00460538
15 *9:A 0.00296557
16 *1:8 0.00613557
17 *10:A 0.00369752
*RES
1 *2:Y *1:1 107.992
2 *1:1 *3:B 47.6418
3 *2:Y *1:2 51.6769
4 *1:2 *4:B 76.2269
5 *1:1 *1:3 155.086
6 *1:3 *5:A2 59.6398
7 *1:3 *1:4 185.56
8 *1:4 *6:A 22.0173
9 *1:4 *1:5 125.876
10 *1:5 *7:A 131.99
11 *1:3 *1:6 80.5972
12 *1:6 *8:A2 70.2255
13 *2:Y *1:7 34.5543
14 *1:7 *9:A 62.4908
15 *1:5 *1:8 51.375
16 *1:8 *10:A 77.9145
*END
