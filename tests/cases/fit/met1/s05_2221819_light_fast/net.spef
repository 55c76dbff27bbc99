*SPEF "ieee 1481-1999"
*DESIGN "case_s05_2221819_light_fast"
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

*D_NET *1 0.0358555
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00417935
2 *1:1 0.00697413
3 *3:A 0.00263235
4 *1:2 0.00345182
5 *4:A 0.00259627
6 *1:3 0.00424427
7 *5:B 0.00264098
8 *1:4 0.00246115
9 *6:A 0.00140476
10 *1:5 0.00325523
11 *7:A1 0.00201523
*RES
1 *2:Y *1:1 39.6777
2 *1:1 *3:A 55.4692
3 *1:1 *1:2 18.0281
4 *1:2 *4:A 54.709
5 *1:1 *1:3 33.7846
6 *1:3 *5:B 55.6511
7 *2:Y *1:4 22.2605
8 *1:4 *6:A 29.6012
9 *2:Y *1:5 26.1295
10 *1:5 *7:A1 42.4651
*END
