*SPEF "ieee 1481-1999"
*DESIGN "case_s05_2258784_shielded_slow"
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

*D_NET *1 0.0186911
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.001563
2 *1:1 0.00729501
3 *3:A 0.00346283
4 *1:2 0.0010116
5 *4:A 0.000518768
6 *1:3 0.00131923
7 *5:B 0.000677611
8 *1:4 0.000798114
9 *6:A 0.000413373
10 *1:5 0.00119078
11 *7:A 0.000440789
*RES
1 *2:Y *1:1 32.9358
2 *1:1 *3:A 72.9692
3 *1:1 *1:2 10.385
4 *1:2 *4:A 10.9315
5 *1:1 *1:3 13.5202
6 *1:3 *5:B 14.2787
7 *1:1 *1:4 8.10731
8 *1:4 *6:A 8.71065
9 *1:1 *1:5 15.8039
10 *1:5 *7:A 9.28837
*END
