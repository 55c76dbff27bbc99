*SPEF "ieee 1481-1999"
*DESIGN "case_s15_353408"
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
*17 sink15

*PORTS
in I

*D_NET *1 0.0530157
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A I *D sky130_fd_sc_hd__inv_1
*I *16:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.002569
2 *1:1 0.00421403
3 *3:A 0.000912522
4 *1:2 0.00253829
5 *4:B1 0.000834614
6 *1:3 0.00302572
7 *5:B 0.000919499
8 *1:4 0.0017806
9 *6:A 0.000478661
10 *1:5 0.00530016
11 *7:B1 0.00126115
12 *1:6 0.00223709
13 *8:B1 0.00107055
14 *1:7 0.00243328
15 *9:A 0.000889905
16 *1:8 0.00179107
17 *10:A2 0.000617635
18 *1:9 0.00128141
19 *11:B1 0.000567362
20 *1:10 0.00132722
21 *12:A1 0.000612621
22 *1:11 0.00246711
23 *13:B1 0.00125908
24 *1:12 0.00168232
25 *14:A2 0.0012002
26 *1:13 0.00289505
27 *15:A 0.00120477
28 *1:14 0.00169989
29 *16:A1 0.000751659
30 *1:15 0.00210316
31 *17:A 0.00109008
*RES
1 *2:Y *1:1 0.976609
2 *1:1 *3:A 1.57314
3 *1:1 *1:2 1.46109
4 *1:2 *4:B1 1.43883
5 *1:2 *1:3 1.47597
6 *1:3 *5:B 1.58517
7 *2:Y *1:4 1.44116
8 *1:4 *6:A 0.825188
9 *1:3 *1:5 2.15504
10 *1:5 *7:B1 2.17417
11 *2:Y *1:6 2.01105
12 *1:6 *8:B1 1.84558
13 *1:5 *1:7 1.82955
14 *1:7 *9:A 1.53415
15 *1:1 *1:8 2.02294
16 *1:8 *10:A2 1.06477
17 *1:1 *1:9 1.23099
18 *1:9 *11:B1 0.978104
19 *1:5 *1:10 1.23194
20 *1:10 *12:A1 1.05613
21 *1:4 *1:11 0.803309
22 *1:11 *13:B1 2.17059
23 *1:7 *1:12 0.83115
24 *1:12 *14:A2 2.06908
25 *1:11 *1:13 1.27927
26 *1:13 *15:A 2.07696
27 *1:13 *1:14 1.6347
28 *1:14 *16:A1 1.29582
29 *1:5 *1:15 1.7465
30 *1:15 *17:A 1.87924
*END
