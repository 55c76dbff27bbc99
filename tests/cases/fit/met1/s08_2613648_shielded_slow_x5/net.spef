*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2613648_shielded_slow_x5"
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

*D_NET *1 0.808224
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A I *D sky130_fd_sc_hd__inv_8
*I *10:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0214362
2 *1:1 0.09413
3 *3:A 0.0134743
4 *1:2 0.0896193
5 *4:A 0.0149582
6 *1:3 0.0577058
7 *5:A 0.0265629
8 *1:4 0.0845197
9 *6:A 0.0220863
10 *1:5 0.121149
11 *7:A 0.0429381
12 *1:6 0.0633418
13 *8:A 0.0236806
14 *1:7 0.0412065
15 *9:A 0.0232663
16 *1:8 0.0471356
17 *10:A1 0.0210132
*RES
1 *2:Y *1:1 451.706
2 *1:1 *3:A 283.931
3 *1:1 *1:2 366.565
4 *1:2 *4:A 315.201
5 *1:2 *1:3 656.248
6 *1:3 *5:A 559.737
7 *1:1 *1:4 503.279
8 *1:4 *6:A 465.405
9 *1:4 *1:5 812.324
10 *1:5 *7:A 904.798
11 *1:5 *1:6 835.745
12 *1:6 *8:A 499
13 *1:1 *1:7 378.037
14 *1:7 *9:A 490.27
15 *1:2 *1:8 550.455
16 *1:8 *10:A1 442.793
*END
