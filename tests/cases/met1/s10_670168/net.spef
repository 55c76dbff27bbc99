*SPEF "ieee 1481-1999"
*DESIGN "case_s10_670168"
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

*D_NET *1 0.230373
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_8
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_8
*I *10:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0295932
2 *1:1 0.0154994
3 *3:A 0.00722104
4 *1:2 0.0243616
5 *4:A 0.00569562
6 *1:3 0.0157647
7 *5:B 0.0052868
8 *1:4 0.0204586
9 *6:A 0.00678492
10 *1:5 0.012234
11 *7:A 0.00339447
12 *1:6 0.00806809
13 *8:A2 0.0026165
14 *1:7 0.0133814
15 *9:A 0.00279113
16 *1:8 0.0095159
17 *10:A1 0.00394979
18 *1:9 0.0125884
19 *11:A 0.00693848
20 *1:10 0.0159471
21 *12:A2 0.00828175
*RES
1 *2:Y *1:1 174.442
2 *1:1 *3:A 152.163
3 *2:Y *1:2 168.36
4 *1:2 *4:A 120.019
5 *1:2 *1:3 105.914
6 *1:3 *5:B 111.404
7 *2:Y *1:4 163.499
8 *1:4 *6:A 142.973
9 *1:4 *1:5 124.634
10 *1:5 *7:A 71.5286
11 *1:3 *1:6 114.877
12 *1:6 *8:A2 55.1352
13 *1:5 *1:7 61.6342
14 *1:7 *9:A 58.8151
15 *2:Y *1:8 117.29
16 *1:8 *10:A1 83.2306
17 *1:2 *1:9 119.057
18 *1:9 *11:A 146.209
19 *1:7 *1:10 161.524
20 *1:10 *12:A2 174.514
*END
