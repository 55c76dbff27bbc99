*SPEF "ieee 1481-1999"
*DESIGN "case_s10_662249"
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

*D_NET *1 0.0140661
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:A I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:A I *D sky130_fd_sc_hd__inv_8
*I *12:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0012262
2 *1:1 0.00119442
3 *3:A1 0.000214878
4 *1:2 0.000750411
5 *4:A2 0.0002693
6 *1:3 0.00108439
7 *5:B 0.000531194
8 *1:4 0.0015248
9 *6:B 0.000584184
10 *1:5 0.000627924
11 *7:A 0.000334816
12 *1:6 0.00119387
13 *8:A 0.000539187
14 *1:7 0.000533783
15 *9:A 0.000229003
16 *1:8 0.000684432
17 *10:A 0.000265085
18 *1:9 0.000911523
19 *11:A 0.000608512
20 *1:10 0.000502442
21 *12:A2 0.000255786
*RES
1 *2:Y *1:1 5.658
2 *1:1 *3:A1 4.52793
3 *2:Y *1:2 10.138
4 *1:2 *4:A2 5.67472
5 *2:Y *1:3 5.48064
6 *1:3 *5:B 11.1934
7 *2:Y *1:4 4.56194
8 *1:4 *6:B 12.31
9 *1:3 *1:5 6.17642
10 *1:5 *7:A 7.05528
11 *1:1 *1:6 8.59802
12 *1:6 *8:A 11.3618
13 *1:4 *1:7 6.42236
14 *1:7 *9:A 4.82559
15 *1:4 *1:8 8.83653
16 *1:8 *10:A 5.5859
17 *1:1 *1:9 6.38506
18 *1:9 *11:A 12.8226
19 *1:6 *1:10 5.19756
20 *1:10 *12:A2 5.38996
*END
