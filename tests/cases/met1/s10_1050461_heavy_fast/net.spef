*SPEF "ieee 1481-1999"
*DESIGN "case_s10_1050461_heavy_fast"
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

*D_NET *1 0.0699501
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:A I *D sky130_fd_sc_hd__inv_8
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00308612
2 *1:1 0.0137505
3 *3:A 0.00138238
4 *1:2 0.00264368
5 *4:B1 0.00110692
6 *1:3 0.00593746
7 *5:A 0.00164938
8 *1:4 0.00270064
9 *6:A 0.00166309
10 *1:5 0.00355293
11 *7:A 0.00152987
12 *1:6 0.00558277
13 *8:A 0.00223098
14 *1:7 0.00291299
15 *9:B1 0.00138864
16 *1:8 0.00358336
17 *10:A 0.00244883
18 *1:9 0.00440224
19 *11:A 0.000865444
20 *1:10 0.00498956
21 *12:B1 0.00254227
*RES
1 *2:Y *1:1 65.031
2 *1:1 *3:A 29.1297
3 *1:1 *1:2 32.3828
4 *1:2 *4:B1 23.3251
5 *1:1 *1:3 42.6879
6 *1:3 *5:A 34.756
7 *1:1 *1:4 21.8633
8 *1:4 *6:A 35.0449
9 *1:1 *1:5 42.6302
10 *1:5 *7:A 32.2375
11 *1:3 *1:6 47.6711
12 *1:6 *8:A 47.0114
13 *1:1 *1:7 32.1213
14 *1:7 *9:B1 29.2616
15 *1:1 *1:8 23.9068
16 *1:8 *10:A 51.6021
17 *1:6 *1:9 22.9583
18 *1:9 *11:A 18.2367
19 *1:9 *1:10 51.5694
20 *1:10 *12:B1 53.5711
*END
