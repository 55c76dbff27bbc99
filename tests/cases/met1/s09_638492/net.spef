*SPEF "ieee 1481-1999"
*DESIGN "case_s09_638492"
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
*11 sink9

*PORTS
in I

*D_NET *1 0.0292183
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_4
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00112072
2 *1:1 0.00537172
3 *3:A2 0.000570597
4 *1:2 0.0026808
5 *4:B1 0.00106217
6 *1:3 0.00239239
7 *5:A 0.000363212
8 *1:4 0.0018975
9 *6:B 0.000862181
10 *1:5 0.00149976
11 *7:A1 0.000653049
12 *1:6 0.00143786
13 *8:B 0.000975783
14 *1:7 0.00259497
15 *9:A1 0.00116791
16 *1:8 0.00131232
17 *10:A 0.000379209
18 *1:9 0.00180547
19 *11:B1 0.00107064
*RES
1 *2:Y *1:1 23.616
2 *1:1 *3:A2 12.0237
3 *1:1 *1:2 22.0285
4 *1:2 *4:B1 22.3822
5 *1:1 *1:3 23.0965
6 *1:3 *5:A 7.65364
7 *1:2 *1:4 12.0794
8 *1:4 *6:B 18.168
9 *1:1 *1:5 17.8421
10 *1:5 *7:A1 13.7611
11 *1:4 *1:6 9.73703
12 *1:6 *8:B 20.5618
13 *1:1 *1:7 14.5869
14 *1:7 *9:A1 24.6104
15 *1:3 *1:8 19.6627
16 *1:8 *10:A 7.99073
17 *1:7 *1:9 15.4844
18 *1:9 *11:B1 22.5607
*END
