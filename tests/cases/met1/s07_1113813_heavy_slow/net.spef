*SPEF "ieee 1481-1999"
*DESIGN "case_s07_1113813_heavy_slow"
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

*D_NET *1 0.0699077
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.0073579
2 *1:1 0.0110298
3 *3:A 0.00206809
4 *1:2 0.0073337
5 *4:A 0.00331148
6 *1:3 0.00413914
7 *5:A 0.00217399
8 *1:4 0.0085158
9 *6:A 0.00183827
10 *1:5 0.00451415
11 *7:B 0.00141414
12 *1:6 0.00802186
13 *8:B1 0.00237284
14 *1:7 0.00417068
15 *9:A 0.0016459
*RES
1 *2:Y *1:1 79.6606
2 *1:1 *3:A 43.5791
3 *1:1 *1:2 43.3467
4 *1:2 *4:A 69.7799
5 *1:2 *1:3 41.4099
6 *1:3 *5:A 45.8106
7 *2:Y *1:4 75.3859
8 *1:4 *6:A 38.7363
9 *1:4 *1:5 65.3238
10 *1:5 *7:B 29.7989
11 *1:1 *1:6 65.8343
12 *1:6 *8:B1 50.0007
13 *1:6 *1:7 53.2026
14 *1:7 *9:A 34.6826
*END
