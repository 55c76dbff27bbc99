*SPEF "ieee 1481-1999"
*DESIGN "case_s09_630573"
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

*PORTS
in I

*D_NET *1 0.00478071
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.000320197
2 *1:1 0.000513262
3 *3:A 8.74406e-05
4 *1:2 0.000534576
5 *4:A 8.04911e-05
6 *1:3 0.000569037
7 *5:A 0.000136861
8 *1:4 0.000325612
9 *6:B 0.000157683
10 *1:5 0.000269641
11 *7:A1 0.000123553
12 *1:6 0.000415343
13 *8:A 0.000156142
14 *1:7 0.000246518
15 *9:A1 0.00013675
16 *1:8 0.000229671
17 *10:B1 7.75153e-05
18 *1:9 0.000257762
19 *11:A 0.000142655
*RES
1 *2:Y *1:1 3.14285
2 *1:1 *3:A 1.84256
3 *2:Y *1:2 3.60437
4 *1:2 *4:A 1.69612
5 *1:1 *1:3 2.75172
6 *1:3 *5:A 2.88394
7 *1:2 *1:4 3.53862
8 *1:4 *6:B 3.32272
9 *1:1 *1:5 3.07839
10 *1:5 *7:A1 2.60353
11 *1:3 *1:6 3.14889
12 *1:6 *8:A 3.29024
13 *1:6 *1:7 2.31304
14 *1:7 *9:A1 2.88161
15 *1:3 *1:8 3.20625
16 *1:8 *10:B1 1.63341
17 *1:2 *1:9 2.42554
18 *1:9 *11:A 3.00605
*END
