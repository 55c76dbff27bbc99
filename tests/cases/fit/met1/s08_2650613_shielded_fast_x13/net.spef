*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2650613_shielded_fast_x13"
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

*D_NET *1 1.26149
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0968111
2 *1:1 0.339805
3 *3:A1 0.0546141
4 *1:2 0.167654
5 *4:A 0.0809594
6 *1:3 0.0389725
7 *5:A 0.0177734
8 *1:4 0.0836711
9 *6:A1 0.0265674
10 *1:5 0.0487901
11 *7:A 0.0192652
12 *1:6 0.0828011
13 *8:A 0.0546757
14 *1:7 0.0696924
15 *9:B 0.0161838
16 *1:8 0.0459917
17 *10:A2 0.0172649
*RES
1 *2:Y *1:1 1417.86
2 *1:1 *3:A1 1150.84
3 *1:1 *1:2 1826.85
4 *1:2 *4:A 1705.99
5 *1:1 *1:3 446.709
6 *1:3 *5:A 374.524
7 *1:1 *1:4 1203.3
8 *1:4 *6:A1 559.831
9 *2:Y *1:5 622.152
10 *1:5 *7:A 405.959
11 *1:1 *1:6 592.661
12 *1:6 *8:A 1152.13
13 *1:1 *1:7 522.204
14 *1:7 *9:B 341.026
15 *1:7 *1:8 605.336
16 *1:8 *10:A2 363.808
*END
