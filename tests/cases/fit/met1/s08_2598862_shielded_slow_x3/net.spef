*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2598862_shielded_slow_x3"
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

*D_NET *1 0.367138
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0550187
2 *1:1 0.0227918
3 *3:B 0.0138551
4 *1:2 0.057025
5 *4:B1 0.0271215
6 *1:3 0.00941157
7 *5:A 0.00491948
8 *1:4 0.0520224
9 *6:A 0.00653986
10 *1:5 0.0111509
11 *7:A1 0.00609943
12 *1:6 0.0278253
13 *8:A 0.0118117
14 *1:7 0.0179509
15 *9:A1 0.0109348
16 *1:8 0.0191872
17 *10:B 0.0134722
*RES
1 *2:Y *1:1 188.316
2 *1:1 *3:B 291.956
3 *2:Y *1:2 523.686
4 *1:2 *4:B1 571.507
5 *2:Y *1:3 94.658
6 *1:3 *5:A 103.664
7 *2:Y *1:4 352.701
8 *1:4 *6:A 137.809
9 *1:2 *1:5 106.445
10 *1:5 *7:A1 128.528
11 *1:4 *1:6 337.44
12 *1:6 *8:A 248.897
13 *1:4 *1:7 147.845
14 *1:7 *9:A1 230.419
15 *1:4 *1:8 120.428
16 *1:8 *10:B 283.888
*END
