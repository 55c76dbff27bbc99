*SPEF "ieee 1481-1999"
*DESIGN "case_s06_567221"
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

*PORTS
in I

*D_NET *1 0.0870341
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0105308
2 *1:1 0.00896341
3 *3:B1 0.00403318
4 *1:2 0.0156036
5 *4:A 0.0029231
6 *1:3 0.0105802
7 *5:B1 0.00549436
8 *1:4 0.00759759
9 *6:A1 0.00203426
10 *1:5 0.00609429
11 *7:A 0.00181044
12 *1:6 0.00735846
13 *8:A1 0.00401043
*RES
1 *2:Y *1:1 34.1256
2 *1:1 *3:B1 84.9877
3 *1:1 *1:2 69.7648
4 *1:2 *4:A 61.5958
5 *1:2 *1:3 107.17
6 *1:3 *5:B1 115.778
7 *2:Y *1:4 117.231
8 *1:4 *6:A1 42.8663
9 *1:2 *1:5 90.2698
10 *1:5 *7:A 38.1498
11 *2:Y *1:6 70.5502
12 *1:6 *8:A1 84.5083
*END
