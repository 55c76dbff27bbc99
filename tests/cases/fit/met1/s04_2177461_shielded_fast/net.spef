*SPEF "ieee 1481-1999"
*DESIGN "case_s04_2177461_shielded_fast"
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

*PORTS
in I

*D_NET *1 0.102297
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0124614
2 *1:1 0.0262205
3 *3:A 0.0104482
4 *1:2 0.0147017
5 *4:A 0.00645498
6 *1:3 0.00662937
7 *5:A1 0.00311047
8 *1:4 0.0151546
9 *6:A2 0.00711588
*RES
1 *2:Y *1:1 88.8116
2 *1:1 *3:A 220.165
3 *2:Y *1:2 173.776
4 *1:2 *4:A 136.02
5 *1:1 *1:3 74.1509
6 *1:3 *5:A1 65.5441
7 *1:1 *1:4 169.394
8 *1:4 *6:A2 149.947
*END
