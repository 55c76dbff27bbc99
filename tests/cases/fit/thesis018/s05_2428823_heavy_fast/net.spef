*SPEF "ieee 1481-1999"
*DESIGN "case_s05_2428823_heavy_fast"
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

*PORTS
in I

*D_NET *1 0.0259509
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.00159967
2 *1:1 0.00526561
3 *3:A 0.00130112
4 *1:2 0.00520551
5 *4:B 0.000546901
6 *1:3 0.00190888
7 *5:B1 0.00129324
8 *1:4 0.00352329
9 *6:A 0.0019146
10 *1:5 0.00234641
11 *7:A 0.00104567
*RES
1 *2:Y *1:1 2.75776
2 *1:1 *3:A 2.24307
3 *1:1 *1:2 3.01549
4 *1:2 *4:B 0.94283
5 *1:1 *1:3 1.06133
6 *1:3 *5:B1 2.22948
7 *1:2 *1:4 2.77331
8 *1:4 *6:A 3.30067
9 *1:2 *1:5 2.2424
10 *1:5 *7:A 1.80269
*END
