*SPEF "ieee 1481-1999"
*DESIGN "case_s13_725601"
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
*12 sink10
*13 sink11
*14 sink12
*15 sink13

*PORTS
in I

*D_NET *1 0.0455243
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_2
*I *11:A I *D sky130_fd_sc_hd__inv_1
*I *12:A I *D sky130_fd_sc_hd__nand2_1
*I *13:A I *D sky130_fd_sc_hd__inv_1
*I *14:A I *D sky130_fd_sc_hd__inv_4
*I *15:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00390717
2 *1:1 0.00269906
3 *3:B1 0.00105622
4 *1:2 0.00314579
5 *4:B1 0.000687503
6 *1:3 0.00161698
7 *5:B1 0.000467101
8 *1:4 0.00368892
9 *6:A 0.000591956
10 *1:5 0.00160529
11 *7:A 0.000489666
12 *1:6 0.00267879
13 *8:B 0.000862701
14 *1:7 0.00205138
15 *9:B1 0.00114547
16 *1:8 0.00329518
17 *10:A 0.00135183
18 *1:9 0.00194983
19 *11:A 0.000767734
20 *1:10 0.00196683
21 *12:A 0.00094654
22 *1:11 0.00181043
23 *13:A 0.00104257
24 *1:12 0.00183221
25 *14:A 0.00107505
26 *1:13 0.0016018
27 *15:B 0.0011903
*RES
1 *2:Y *1:1 23.2277
2 *1:1 *3:B1 22.2569
3 *1:1 *1:2 11.3904
4 *1:2 *4:B1 14.4872
5 *1:2 *1:3 24.2304
6 *1:3 *5:B1 9.84282
7 *2:Y *1:4 11.8818
8 *1:4 *6:A 12.4738
9 *1:4 *1:5 23.5086
10 *1:5 *7:A 10.3183
11 *2:Y *1:6 22.3136
12 *1:6 *8:B 18.1789
13 *1:4 *1:7 10.4182
14 *1:7 *9:B1 24.1376
15 *1:4 *1:8 19.451
16 *1:8 *10:A 28.4858
17 *2:Y *1:9 24.9092
18 *1:9 *11:A 16.1778
19 *1:8 *1:10 21.4997
20 *1:10 *12:A 19.9456
21 *1:2 *1:11 16.1804
22 *1:11 *13:A 21.9692
23 *1:6 *1:12 15.9551
24 *1:12 *14:A 22.6535
25 *1:7 *1:13 8.67118
26 *1:13 *15:B 25.0821
*END
