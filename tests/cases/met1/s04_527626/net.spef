*SPEF "ieee 1481-1999"
*DESIGN "case_s04_527626"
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

*D_NET *1 0.0821966
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0128326
2 *1:1 0.00953648
3 *3:A1 0.00264821
4 *1:2 0.0198461
5 *4:A 0.00510185
6 *1:3 0.0126022
7 *5:A1 0.00602364
8 *1:4 0.00791349
9 *6:A2 0.00569207
*RES
1 *2:Y *1:1 145.15
2 *1:1 *3:A1 55.8035
3 *2:Y *1:2 125.259
4 *1:2 *4:A 107.507
5 *1:2 *1:3 138.623
6 *1:3 *5:A1 126.931
7 *1:2 *1:4 46.8099
8 *1:4 *6:A2 119.944
*END
