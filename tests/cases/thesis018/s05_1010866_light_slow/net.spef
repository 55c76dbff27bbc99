*SPEF "ieee 1481-1999"
*DESIGN "case_s05_1010866_light_slow"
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

*PORTS
in I

*D_NET *1 0.0327971
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.00462932
2 *1:1 0.00659489
3 *3:A 0.00198711
4 *1:2 0.00383849
5 *4:A1 0.00224073
6 *1:3 0.00289662
7 *5:A2 0.00209873
8 *1:4 0.0037081
9 *6:A 0.00159092
10 *1:5 0.00225398
11 *7:A 0.000958199
*RES
1 *2:Y *1:1 2.95527
2 *1:1 *3:A 3.42567
3 *1:1 *1:2 2.75445
4 *1:2 *4:A1 3.86291
5 *2:Y *1:3 1.37552
6 *1:3 *5:A2 3.61811
7 *2:Y *1:4 3.64991
8 *1:4 *6:A 2.74266
9 *1:1 *1:5 2.23385
10 *1:5 *7:A 1.65189
*END
