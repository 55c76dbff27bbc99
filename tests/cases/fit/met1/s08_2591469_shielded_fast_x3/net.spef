*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2591469_shielded_fast_x3"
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

*D_NET *1 0.903584
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0809061
2 *1:1 0.0709737
3 *3:A 0.0322221
4 *1:2 0.0912994
5 *4:A1 0.0184968
6 *1:3 0.0869496
7 *5:B 0.02334
8 *1:4 0.0687603
9 *6:A2 0.0177013
10 *1:5 0.0734278
11 *7:B1 0.0368715
12 *1:6 0.0628016
13 *8:B 0.0357969
14 *1:7 0.0515385
15 *9:A2 0.032407
16 *1:8 0.079841
17 *10:B 0.04025
*RES
1 *2:Y *1:1 816.579
2 *1:1 *3:A 678.987
3 *2:Y *1:2 521.108
4 *1:2 *4:A1 389.767
5 *1:2 *1:3 771.342
6 *1:3 *5:B 491.824
7 *1:2 *1:4 241.654
8 *1:4 *6:A2 373.004
9 *2:Y *1:5 367.177
10 *1:5 *7:B1 776.961
11 *1:3 *1:6 569.047
12 *1:6 *8:B 754.316
13 *1:5 *1:7 403.141
14 *1:7 *9:A2 682.884
15 *1:4 *1:8 834.267
16 *1:8 *10:B 848.153
*END
