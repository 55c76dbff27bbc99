*SPEF "ieee 1481-1999"
*DESIGN "case_s10_250461"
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

*D_NET *1 1.33555
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:A I *D sky130_fd_sc_hd__inv_4
*I *11:A I *D sky130_fd_sc_hd__inv_2
*I *12:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.160076
2 *1:1 0.0654123
3 *3:A 0.0183072
4 *1:2 0.147652
5 *4:B 0.0219701
6 *1:3 0.113837
7 *5:B1 0.0509026
8 *1:4 0.099896
9 *6:A 0.0503135
10 *1:5 0.0379236
11 *7:A1 0.014217
12 *1:6 0.184246
13 *8:A2 0.0498711
14 *1:7 0.0530563
15 *9:A 0.0273208
16 *1:8 0.04018
17 *10:A 0.017491
18 *1:9 0.0744787
19 *11:A 0.0356054
20 *1:10 0.048402
21 *12:A 0.02439
*RES
1 *2:Y *1:1 81.2068
2 *1:1 *3:A 31.5606
3 *2:Y *1:2 67.8829
4 *1:2 *4:B 37.8753
5 *1:2 *1:3 67.6273
6 *1:3 *5:B1 87.7535
7 *2:Y *1:4 85.4778
8 *1:4 *6:A 86.738
9 *1:3 *1:5 40.869
10 *1:5 *7:A1 24.5094
11 *1:2 *1:6 81.1592
12 *1:6 *8:A2 85.9753
13 *1:6 *1:7 44.3667
14 *1:7 *9:A 47.0997
15 *1:6 *1:8 39.1148
16 *1:8 *10:A 30.1536
17 *1:6 *1:9 67.0155
18 *1:9 *11:A 61.382
19 *2:Y *1:10 41.3955
20 *1:10 *12:A 42.0471
*END
