*SPEF "ieee 1481-1999"
*DESIGN "case_s08_622654"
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

*D_NET *1 0.271627
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0234757
2 *1:1 0.0322972
3 *3:A 0.0119637
4 *1:2 0.0224071
5 *4:A1 0.0036788
6 *1:3 0.0196478
7 *5:A 0.00696471
8 *1:4 0.0312279
9 *6:B 0.00638971
10 *1:5 0.0157532
11 *7:A2 0.00500228
12 *1:6 0.0240531
13 *8:A 0.0106935
14 *1:7 0.0220233
15 *9:A2 0.0140356
16 *1:8 0.0145894
17 *10:B 0.00742402
*RES
1 *2:Y *1:1 146.956
2 *1:1 *3:A 252.1
3 *2:Y *1:2 226.327
4 *1:2 *4:A1 77.5202
5 *2:Y *1:3 121.401
6 *1:3 *5:A 146.761
7 *1:3 *1:4 145.858
8 *1:4 *6:B 134.645
9 *1:4 *1:5 226.544
10 *1:5 *7:A2 105.409
11 *1:1 *1:6 281.515
12 *1:6 *8:A 225.336
13 *1:2 *1:7 168.319
14 *1:7 *9:A2 295.759
15 *1:4 *1:8 150.991
16 *1:8 *10:B 156.44
*END
