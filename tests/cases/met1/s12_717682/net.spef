*SPEF "ieee 1481-1999"
*DESIGN "case_s12_717682"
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

*PORTS
in I

*D_NET *1 0.0376841
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:A I *D sky130_fd_sc_hd__nand2_1
*I *13:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00110844
2 *1:1 0.00451392
3 *3:A 0.00104257
4 *1:2 0.00398353
5 *4:A 0.000997049
6 *1:3 0.00165238
7 *5:B1 0.000675404
8 *1:4 0.00252179
9 *6:A 0.000982365
10 *1:5 0.00105846
11 *7:A 0.000478327
12 *1:6 0.00345594
13 *8:A 0.0011422
14 *1:7 0.00148546
15 *9:B1 0.000864686
16 *1:8 0.00170864
17 *10:A2 0.00108766
18 *1:9 0.00105892
19 *11:A 0.000611073
20 *1:10 0.00241996
21 *12:A 0.000637381
22 *1:11 0.00117645
23 *13:A2 0.000827992
24 *1:12 0.00146693
25 *14:A2 0.000726553
*RES
1 *2:Y *1:1 11.1326
2 *1:1 *3:A 21.9692
3 *1:1 *1:2 22.0756
4 *1:2 *4:A 21.0099
5 *1:1 *1:3 20.5869
6 *1:3 *5:B1 14.2322
7 *1:1 *1:4 19.3536
8 *1:4 *6:A 20.7005
9 *2:Y *1:5 12.2246
10 *1:5 *7:A 10.0794
11 *1:2 *1:6 18.8946
12 *1:6 *8:A 24.0685
13 *1:6 *1:7 13.081
14 *1:7 *9:B1 18.2208
15 *1:4 *1:8 13.0854
16 *1:8 *10:A2 22.9192
17 *1:6 *1:9 9.43714
18 *1:9 *11:A 12.8766
19 *1:2 *1:10 21.9613
20 *1:10 *12:A 13.431
21 *1:6 *1:11 7.34275
22 *1:11 *13:A2 17.4476
23 *1:10 *1:12 15.6013
24 *1:12 *14:A2 15.31
*END
