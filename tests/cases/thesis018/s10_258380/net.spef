*SPEF "ieee 1481-1999"
*DESIGN "case_s10_258380"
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

*D_NET *1 0.0306505
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_8
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.00206723
2 *1:1 0.00488466
3 *3:A1 0.000982005
4 *1:2 0.00227014
5 *4:A 0.000765801
6 *1:3 0.00182658
7 *5:A 0.000800504
8 *1:4 0.00348735
9 *6:A 0.000881717
10 *1:5 0.00178424
11 *7:A1 0.00100041
12 *1:6 0.00140139
13 *8:A 0.000435213
14 *1:7 0.00202906
15 *9:A 0.000577754
16 *1:8 0.000969666
17 *10:B 0.000471546
18 *1:9 0.00159993
19 *11:B1 0.000579001
20 *1:10 0.00146271
21 *12:A 0.000373576
*RES
1 *2:Y *1:1 1.34679
2 *1:1 *3:A1 1.69293
3 *1:1 *1:2 1.73467
4 *1:2 *4:A 1.3202
5 *1:1 *1:3 1.7689
6 *1:3 *5:A 1.38003
7 *2:Y *1:4 1.47506
8 *1:4 *6:A 1.52004
9 *1:4 *1:5 1.35129
10 *1:5 *7:A1 1.72465
11 *1:4 *1:6 1.66564
12 *1:6 *8:A 0.750285
13 *2:Y *1:7 0.741946
14 *1:7 *9:A 0.996019
15 *1:2 *1:8 0.858734
16 *1:8 *10:B 0.812922
17 *1:7 *1:9 1.76004
18 *1:9 *11:B1 0.998168
19 *1:1 *1:10 1.87762
20 *1:10 *12:A 0.644027
*END
