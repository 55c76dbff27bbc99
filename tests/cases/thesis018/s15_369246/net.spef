*SPEF "ieee 1481-1999"
*DESIGN "case_s15_369246"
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

*D_NET *1 0.134126
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:A I *D sky130_fd_sc_hd__nand2_1
*I *11:B I *D sky130_fd_sc_hd__nand2_1
*I *12:B I *D sky130_fd_sc_hd__nand2_1
*I *13:A I *D sky130_fd_sc_hd__inv_8
*I *14:B I *D sky130_fd_sc_hd__nand2_1
*I *15:B I *D sky130_fd_sc_hd__nand2_1
*I *16:A I *D sky130_fd_sc_hd__nand2_1
*I *17:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00789837
2 *1:1 0.00769613
3 *3:A2 0.0014811
4 *1:2 0.00690707
5 *4:A 0.00252656
6 *1:3 0.00868358
7 *5:A1 0.00336159
8 *1:4 0.00950962
9 *6:A 0.00313678
10 *1:5 0.00621802
11 *7:A2 0.00275846
12 *1:6 0.00647977
13 *8:A 0.0037241
14 *1:7 0.00751583
15 *9:A 0.0025888
16 *1:8 0.00398101
17 *10:A 0.00145527
18 *1:9 0.0053034
19 *11:B 0.00251812
20 *1:10 0.00590838
21 *12:B 0.00169539
22 *1:11 0.00274859
23 *13:A 0.00131963
24 *1:12 0.00645613
25 *14:B 0.00378507
26 *1:13 0.00363883
27 *15:B 0.00137022
28 *1:14 0.00365611
29 *16:A 0.0011593
30 *1:15 0.00586194
31 *17:A1 0.0027831
*RES
1 *2:Y *1:1 3.11891
2 *1:1 *3:A2 2.55334
3 *2:Y *1:2 2.96881
4 *1:2 *4:A 4.35565
5 *2:Y *1:3 4.57006
6 *1:3 *5:A1 5.79521
7 *1:1 *1:4 2.28773
8 *1:4 *6:A 5.40766
9 *1:4 *1:5 3.94808
10 *1:5 *7:A2 4.75545
11 *1:4 *1:6 4.75064
12 *1:6 *8:A 6.42016
13 *1:2 *1:7 4.58298
14 *1:7 *9:A 4.46296
15 *1:5 *1:8 2.01603
16 *1:8 *10:A 2.50882
17 *1:8 *1:9 2.33822
18 *1:9 *11:B 4.34111
19 *2:Y *1:10 2.95861
20 *1:10 *12:B 2.92277
21 *1:9 *1:11 2.46346
22 *1:11 *13:A 2.27497
23 *1:3 *1:12 4.60477
24 *1:12 *14:B 6.52527
25 *1:7 *1:13 3.91096
26 *1:13 *15:B 2.36219
27 *1:10 *1:14 4.30437
28 *1:14 *16:A 1.99857
29 *1:1 *1:15 5.30776
30 *1:15 *17:A1 4.79792
*END
