*SPEF "ieee 1481-1999"
*DESIGN "case_s14_757277"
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
*16 sink14

*PORTS
in I

*D_NET *1 0.0976708
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__nand2_1
*I *11:A I *D sky130_fd_sc_hd__inv_8
*I *12:A I *D sky130_fd_sc_hd__inv_4
*I *13:A I *D sky130_fd_sc_hd__inv_1
*I *14:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *15:B I *D sky130_fd_sc_hd__nand2_1
*I *16:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.0129094
2 *1:1 0.00651013
3 *3:A 0.00239187
4 *1:2 0.00638516
5 *4:A 0.00122648
6 *1:3 0.0033782
7 *5:A 0.00129691
8 *1:4 0.00440893
9 *6:A 0.00194631
10 *1:5 0.00565681
11 *7:A1 0.00228373
12 *1:6 0.00275998
13 *8:A2 0.000840998
14 *1:7 0.00484558
15 *9:B 0.00147306
16 *1:8 0.00696501
17 *10:A 0.00150002
18 *1:9 0.00422982
19 *11:A 0.00141559
20 *1:10 0.0038897
21 *12:A 0.00132683
22 *1:11 0.00303514
23 *13:A 0.00206139
24 *1:12 0.001862
25 *14:B1 0.000896821
26 *1:13 0.00334378
27 *15:B 0.00170915
28 *1:14 0.00433558
29 *16:A 0.00278642
*RES
1 *2:Y *1:1 42.9231
2 *1:1 *3:A 50.4018
3 *2:Y *1:2 54.6874
4 *1:2 *4:A 25.8446
5 *1:1 *1:3 43.8572
6 *1:3 *5:A 27.3287
7 *2:Y *1:4 51.8925
8 *1:4 *6:A 41.0129
9 *1:2 *1:5 54.0168
10 *1:5 *7:A1 48.123
11 *2:Y *1:6 20.0985
12 *1:6 *8:A2 17.7216
13 *1:5 *1:7 17.061
14 *1:7 *9:B 31.0405
15 *2:Y *1:8 35.3382
16 *1:8 *10:A 31.6085
17 *1:8 *1:9 59.3018
18 *1:9 *11:A 29.8295
19 *1:7 *1:10 54.0051
20 *1:10 *12:A 27.9592
21 *1:8 *1:11 20.519
22 *1:11 *13:A 43.4378
23 *1:6 *1:12 20.3384
24 *1:12 *14:B1 18.8979
25 *2:Y *1:13 34.4451
26 *1:13 *15:B 36.0155
27 *2:Y *1:14 32.6441
28 *1:14 *16:A 58.7159
*END
