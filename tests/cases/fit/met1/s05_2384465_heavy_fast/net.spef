*SPEF "ieee 1481-1999"
*DESIGN "case_s05_2384465_heavy_fast"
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

*D_NET *1 0.0293597
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00359485
2 *1:1 0.00716998
3 *3:A 0.00220408
4 *1:2 0.00276183
5 *4:A 0.00152321
6 *1:3 0.00162044
7 *5:A 0.000678869
8 *1:4 0.00309971
9 *6:A2 0.00218502
10 *1:5 0.00312279
11 *7:A 0.00139896
*RES
1 *2:Y *1:1 39.4263
2 *1:1 *3:A 46.4446
3 *1:1 *1:2 26.1003
4 *1:2 *4:A 32.0973
5 *1:1 *1:3 19.841
6 *1:3 *5:A 14.3052
7 *1:1 *1:4 19.2745
8 *1:4 *6:A2 46.0431
9 *2:Y *1:5 36.3248
10 *1:5 *7:A 29.479
*END
