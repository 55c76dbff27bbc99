*SPEF "ieee 1481-1999"
*DESIGN "case_s12_321732"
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

*D_NET *1 0.00330395
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:B I *D sky130_fd_sc_hd__nand2_1
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.000204645
2 *1:1 0.000339011
3 *3:B1 6.82337e-05
4 *1:2 0.00019404
5 *4:A 6.93707e-05
6 *1:3 0.000147865
7 *5:A 7.78492e-05
8 *1:4 0.000260848
9 *6:A 6.82747e-05
10 *1:5 0.000127479
11 *7:A 6.83809e-05
12 *1:6 0.000128706
13 *8:A1 6.07657e-05
14 *1:7 0.000222087
15 *9:A 7.82275e-05
16 *1:8 0.000280651
17 *10:A 7.36865e-05
18 *1:9 0.000132721
19 *11:B 6.63652e-05
20 *1:10 0.000131435
21 *12:B1 7.16315e-05
22 *1:11 0.000139653
23 *13:A2 6.97226e-05
24 *1:12 0.000150616
25 *14:A 7.16874e-05
*RES
1 *2:Y *1:1 0.111538
2 *1:1 *3:B1 0.117631
3 *1:1 *1:2 0.113042
4 *1:2 *4:A 0.119592
5 *2:Y *1:3 0.120703
6 *1:3 *5:A 0.134208
7 *1:1 *1:4 0.102923
8 *1:4 *6:A 0.117702
9 *1:2 *1:5 0.101882
10 *1:5 *7:A 0.117885
11 *1:4 *1:6 0.117126
12 *1:6 *8:A1 0.104757
13 *1:4 *1:7 0.111938
14 *1:7 *9:A 0.13486
15 *1:1 *1:8 0.139304
16 *1:8 *10:A 0.127032
17 *1:8 *1:9 0.114394
18 *1:9 *11:B 0.11441
19 *1:8 *1:10 0.103098
20 *1:10 *12:B1 0.123489
21 *2:Y *1:11 0.120557
22 *1:11 *13:A2 0.120198
23 *1:7 *1:12 0.136068
24 *1:12 *14:A 0.123585
*END
