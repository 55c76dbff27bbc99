*SPEF "ieee 1481-1999"
*DESIGN "case_s05_2391858_heavy_slow"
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

*D_NET *1 0.0429299
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.00118126
2 *1:1 0.00742781
3 *3:A1 0.00238212
4 *1:2 0.0089721
5 *4:B 0.00255107
6 *1:3 0.00433728
7 *5:B1 0.00337992
8 *1:4 0.00418434
9 *6:B 0.00125748
10 *1:5 0.00429205
11 *7:A 0.00296444
*RES
1 *2:Y *1:1 24.8917
2 *1:1 *3:A1 50.1963
3 *1:1 *1:2 53.4562
4 *1:2 *4:B 53.7564
5 *1:2 *1:3 20.1735
6 *1:3 *5:B1 71.2221
7 *1:2 *1:4 61.675
8 *1:4 *6:B 26.4978
9 *1:1 *1:5 27.9755
10 *1:5 *7:A 62.467
*END
