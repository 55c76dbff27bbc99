*SPEF "ieee 1481-1999"
*DESIGN "case_s13_741439"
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

*PORTS
in I

*D_NET *1 1.19467
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_8
*I *13:A I *D sky130_fd_sc_hd__nand2_1
*I *14:A I *D sky130_fd_sc_hd__inv_2
*I *15:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.110081
2 *1:1 0.157913
3 *3:A 0.0194849
4 *1:2 0.0452661
5 *4:A 0.010673
6 *1:3 0.0930711
7 *5:A 0.028106
8 *1:4 0.0782505
9 *6:A 0.0161375
10 *1:5 0.0503709
11 *7:A2 0.0190975
12 *1:6 0.0560107
13 *8:A1 0.0123766
14 *1:7 0.0473949
15 *9:A1 0.0207492
16 *1:8 0.03115
17 *10:A2 0.013701
18 *1:9 0.0468458
19 *11:A1 0.0199487
20 *1:10 0.0541836
21 *12:A 0.0218624
22 *1:11 0.0497173
23 *13:A 0.0367749
24 *1:12 0.0442553
25 *14:A 0.0280033
26 *1:13 0.0473194
27 *15:A 0.0359258
*RES
1 *2:Y *1:1 418.887
2 *1:1 *3:A 410.587
3 *2:Y *1:2 728.95
4 *1:2 *4:A 224.903
5 *1:1 *1:3 687.875
6 *1:3 *5:A 592.253
7 *1:1 *1:4 742.075
8 *1:4 *6:A 340.051
9 *2:Y *1:5 658.997
10 *1:5 *7:A2 402.424
11 *1:1 *1:6 357.98
12 *1:6 *8:A1 260.802
13 *1:6 *1:7 561.483
14 *1:7 *9:A1 437.229
15 *1:1 *1:8 367.687
16 *1:8 *10:A2 288.71
17 *1:4 *1:9 566.779
18 *1:9 *11:A1 420.361
19 *1:3 *1:10 681.077
20 *1:10 *12:A 460.687
21 *2:Y *1:11 272.724
22 *1:11 *13:A 774.924
23 *1:1 *1:12 342.464
24 *1:12 *14:A 590.09
25 *2:Y *1:13 240.088
26 *1:13 *15:A 757.032
*END
