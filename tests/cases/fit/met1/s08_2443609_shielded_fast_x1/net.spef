*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2443609_shielded_fast_x1"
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

*D_NET *1 0.0954549
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0139402
2 *1:1 0.0246111
3 *3:B1 0.000670445
4 *1:2 0.00350308
5 *4:B1 0.00135986
6 *1:3 0.0230446
7 *5:B 0.0133675
8 *1:4 0.00223905
9 *6:A2 0.00128205
10 *1:5 0.00125059
11 *7:B 0.00063873
12 *1:6 0.0021763
13 *8:B 0.00102545
14 *1:7 0.0019198
15 *9:B1 0.00136856
16 *1:8 0.00196635
17 *10:A2 0.00109119
*RES
1 *2:Y *1:1 269.499
2 *1:1 *3:B1 14.1277
3 *1:1 *1:2 18.1705
4 *1:2 *4:B1 28.655
5 *1:1 *1:3 203.918
6 *1:3 *5:B 281.681
7 *1:2 *1:4 8.55014
8 *1:4 *6:A2 27.0156
9 *1:1 *1:5 12.8932
10 *1:5 *7:B 13.4594
11 *2:Y *1:6 24.2509
12 *1:6 *8:B 21.6083
13 *1:4 *1:7 11.6158
14 *1:7 *9:B1 28.8384
15 *1:2 *1:8 18.4416
16 *1:8 *10:A2 22.9936
*END
