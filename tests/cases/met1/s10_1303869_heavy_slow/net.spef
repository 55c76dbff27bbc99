*SPEF "ieee 1481-1999"
*DESIGN "case_s10_1303869_heavy_slow"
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

*D_NET *1 0.0871567
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__nand2_1
*I *11:A I *D sky130_fd_sc_hd__inv_1
*I *12:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00523006
2 *1:1 0.00654142
3 *3:A 0.00169503
4 *1:2 0.00983804
5 *4:A 0.00116526
6 *1:3 0.00398764
7 *5:A1 0.00263548
8 *1:4 0.00954971
9 *6:A1 0.00267641
10 *1:5 0.00495936
11 *7:A 0.00193921
12 *1:6 0.00578569
13 *8:A 0.00223113
14 *1:7 0.00385591
15 *9:B 0.00203386
16 *1:8 0.00442255
17 *10:A 0.00138796
18 *1:9 0.006221
19 *11:A 0.00290553
20 *1:10 0.00495087
21 *12:A 0.00314454
*RES
1 *2:Y *1:1 40.3445
2 *1:1 *3:A 35.7178
3 *1:1 *1:2 61.7794
4 *1:2 *4:A 24.5545
5 *1:2 *1:3 28.4929
6 *1:3 *5:A1 55.5352
7 *1:2 *1:4 55.6428
8 *1:4 *6:A1 56.3977
9 *1:4 *1:5 25.2467
10 *1:5 *7:A 40.8632
11 *1:2 *1:6 36.8389
12 *1:6 *8:A 47.0147
13 *1:5 *1:7 38.3945
14 *1:7 *9:B 42.8577
15 *1:4 *1:8 63.9454
16 *1:8 *10:A 29.2472
17 *2:Y *1:9 69.8639
18 *1:9 *11:A 61.2257
19 *1:6 *1:10 38.0632
20 *1:10 *12:A 66.2622
*END
