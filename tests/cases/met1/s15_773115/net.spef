*SPEF "ieee 1481-1999"
*DESIGN "case_s15_773115"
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

*D_NET *1 0.747087
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__inv_4
*I *11:A I *D sky130_fd_sc_hd__inv_1
*I *12:A I *D sky130_fd_sc_hd__inv_2
*I *13:B I *D sky130_fd_sc_hd__nand2_1
*I *14:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A I *D sky130_fd_sc_hd__inv_2
*I *16:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.0369945
2 *1:1 0.0631331
3 *3:A2 0.0169572
4 *1:2 0.0456357
5 *4:A2 0.00935733
6 *1:3 0.0710765
7 *5:A 0.0169972
8 *1:4 0.0404117
9 *6:A 0.0104236
10 *1:5 0.0433014
11 *7:B 0.01536
12 *1:6 0.0297767
13 *8:B1 0.0131291
14 *1:7 0.0252415
15 *9:A 0.010233
16 *1:8 0.033693
17 *10:A 0.00803388
18 *1:9 0.0391792
19 *11:A 0.0138298
20 *1:10 0.0407027
21 *12:A 0.0139539
22 *1:11 0.0153383
23 *13:B 0.00818813
24 *1:12 0.0312231
25 *14:A1 0.0130336
26 *1:13 0.0191
27 *15:A 0.00782877
28 *1:14 0.026265
29 *16:B1 0.00824051
30 *1:15 0.0131821
31 *17:A 0.00726668
*RES
1 *2:Y *1:1 401.983
2 *1:1 *3:A2 357.325
3 *1:1 *1:2 220.239
4 *1:2 *4:A2 197.179
5 *2:Y *1:3 377.569
6 *1:3 *5:A 358.166
7 *1:2 *1:4 252.096
8 *1:4 *6:A 219.648
9 *1:2 *1:5 292.127
10 *1:5 *7:B 323.668
11 *1:1 *1:6 350.8
12 *1:6 *8:B1 276.658
13 *1:3 *1:7 191.611
14 *1:7 *9:A 215.63
15 *1:3 *1:8 157.403
16 *1:8 *10:A 169.291
17 *1:5 *1:9 296.658
18 *1:9 *11:A 291.424
19 *1:3 *1:10 412.984
20 *1:10 *12:A 294.038
21 *1:10 *1:11 150.67
22 *1:11 *13:B 172.541
23 *1:8 *1:12 383.29
24 *1:12 *14:A1 274.646
25 *1:9 *1:13 237.508
26 *1:13 *15:A 164.969
27 *1:4 *1:14 379.815
28 *1:14 *16:B1 173.645
29 *1:7 *1:15 124.651
30 *1:15 *17:A 153.124
*END
