*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2510146_shielded_slow_x8"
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

*D_NET *1 0.66131
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.0824515
2 *1:1 0.0222961
3 *3:A 0.00708311
4 *1:2 0.0180921
5 *4:A1 0.00709392
6 *1:3 0.00946197
7 *5:A2 0.00498929
8 *1:4 0.152825
9 *6:A 0.00319713
10 *1:5 0.00667075
11 *7:A 0.00258861
12 *1:6 0.0133315
13 *8:A2 0.00702432
14 *1:7 0.00782474
15 *9:A 0.00444958
16 *1:8 0.189999
17 *10:A 0.121931
*RES
1 *2:Y *1:1 80.5858
2 *1:1 *3:A 149.256
3 *1:1 *1:2 145.736
4 *1:2 *4:A1 149.484
5 *1:1 *1:3 94.2488
6 *1:3 *5:A2 105.135
7 *2:Y *1:4 1656.84
8 *1:4 *6:A 67.3704
9 *1:2 *1:5 86.0194
10 *1:5 *7:A 54.5475
11 *1:4 *1:6 61.7836
12 *1:6 *8:A2 148.017
13 *1:6 *1:7 71.1217
14 *1:7 *9:A 93.7621
15 *1:4 *1:8 1434.34
16 *1:8 *10:A 2569.34
*END
