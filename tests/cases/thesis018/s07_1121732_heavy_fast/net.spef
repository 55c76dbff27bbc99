*SPEF "ieee 1481-1999"
*DESIGN "case_s07_1121732_heavy_fast"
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

*PORTS
in I

*D_NET *1 0.0652547
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.00251953
2 *1:1 0.00923059
3 *3:A 0.00150988
4 *1:2 0.00488187
5 *4:A1 0.000992407
6 *1:3 0.00957443
7 *5:A 0.00295018
8 *1:4 0.00734132
9 *6:A 0.00171289
10 *1:5 0.00473592
11 *7:A 0.00281994
12 *1:6 0.00573916
13 *8:A 0.00271388
14 *1:7 0.00558323
15 *9:A 0.00294951
*RES
1 *2:Y *1:1 4.34355
2 *1:1 *3:A 2.60295
3 *1:1 *1:2 3.80384
4 *1:2 *4:A1 1.71086
5 *1:2 *1:3 2.90139
6 *1:3 *5:A 5.08596
7 *1:1 *1:4 5.16272
8 *1:4 *6:A 2.95294
9 *1:3 *1:5 3.30305
10 *1:5 *7:A 4.86143
11 *1:3 *1:6 5.21542
12 *1:6 *8:A 4.67859
13 *1:4 *1:7 4.54041
14 *1:7 *9:A 5.0848
*END
