*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2576683_shielded_fast_x2"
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

*D_NET *1 0.428144
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_8
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0286248
2 *1:1 0.0554204
3 *3:A 0.0101418
4 *1:2 0.0330711
5 *4:A 0.015542
6 *1:3 0.0407041
7 *5:B1 0.0211139
8 *1:4 0.0331323
9 *6:A 0.0129867
10 *1:5 0.0327695
11 *7:A 0.0206861
12 *1:6 0.0393416
13 *8:A 0.0185056
14 *1:7 0.0275664
15 *9:A 0.0182564
16 *1:8 0.0144414
17 *10:A 0.00583944
*RES
1 *2:Y *1:1 333.426
2 *1:1 *3:A 213.709
3 *2:Y *1:2 111.578
4 *1:2 *4:A 327.503
5 *2:Y *1:3 158.183
6 *1:3 *5:B1 444.914
7 *1:1 *1:4 424.51
8 *1:4 *6:A 273.658
9 *1:3 *1:5 254.625
10 *1:5 *7:A 435.899
11 *1:2 *1:6 257.798
12 *1:6 *8:A 389.952
13 *1:1 *1:7 196.181
14 *1:7 *9:A 384.701
15 *1:6 *1:8 181.261
16 *1:8 *10:A 123.049
*END
