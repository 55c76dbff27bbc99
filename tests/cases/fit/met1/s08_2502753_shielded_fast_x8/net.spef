*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2502753_shielded_fast_x8"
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

*PORTS
in I

*D_NET *1 0.59793
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.120873
2 *1:1 0.19531
3 *3:B 0.000898033
4 *1:2 0.168321
5 *4:A 0.0955813
6 *1:3 0.00140385
7 *5:B1 0.00100502
8 *1:4 0.00279341
9 *6:A2 0.000869397
10 *1:5 0.0020021
11 *7:A1 0.000929015
12 *1:6 0.00205102
13 *8:A 0.00112771
14 *1:7 0.00125114
15 *9:A1 0.00073479
16 *1:8 0.00156975
17 *10:A 0.00120954
*RES
1 *2:Y *1:1 2527.77
2 *1:1 *3:B 18.9235
3 *1:1 *1:2 1532.79
4 *1:2 *4:A 2014.1
5 *2:Y *1:3 8.40406
6 *1:3 *5:B1 21.178
7 *1:1 *1:4 21.0869
8 *1:4 *6:A2 18.32
9 *1:1 *1:5 15.0217
10 *1:5 *7:A1 19.5763
11 *1:4 *1:6 19.4561
12 *1:6 *8:A 23.7633
13 *2:Y *1:7 10.8805
14 *1:7 *9:A1 15.4836
15 *1:5 *1:8 7.59046
16 *1:8 *10:A 25.4876
*END
