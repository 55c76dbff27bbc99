*SPEF "ieee 1481-1999"
*DESIGN "case_s10_2354893_heavy_fast"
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

*PORTS
in I

*D_NET *1 0.0995271
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.00373781
2 *1:1 0.0142658
3 *3:A 0.00208647
4 *1:2 0.0116469
5 *4:A1 0.00350187
6 *1:3 0.00385572
7 *5:B1 0.00151773
8 *1:4 0.00846754
9 *6:A2 0.00331187
10 *1:5 0.00595468
11 *7:A 0.00332809
12 *1:6 0.00640822
13 *8:A 0.00339247
14 *1:7 0.00455373
15 *9:A1 0.00234923
16 *1:8 0.00450256
17 *10:A 0.00313114
18 *1:9 0.00333602
19 *11:A1 0.00234033
20 *1:10 0.00461558
21 *12:A 0.00322333
*RES
1 *2:Y *1:1 6.4438
2 *1:1 *3:A 3.59696
3 *1:1 *1:2 4.07826
4 *1:2 *4:A1 6.03705
5 *1:1 *1:3 4.03058
6 *1:3 *5:B1 2.61649
7 *1:1 *1:4 6.44392
8 *1:4 *6:A2 5.7095
9 *1:4 *1:5 2.44419
10 *1:5 *7:A 5.73746
11 *1:2 *1:6 5.19899
12 *1:6 *8:A 5.84845
13 *1:5 *1:7 2.08392
14 *1:7 *9:A1 4.04996
15 *1:2 *1:8 2.36426
16 *1:8 *10:A 5.39793
17 *1:7 *1:9 1.71652
18 *1:9 *11:A1 4.03462
19 *1:2 *1:10 2.40017
20 *1:10 *12:A 5.55686
*END
