*SPEF "ieee 1481-1999"
*DESIGN "case_s04_519707"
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

*D_NET *1 0.0916028
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.010457
2 *1:1 0.0178996
3 *3:A 0.00470516
4 *1:2 0.0155369
5 *4:A 0.00823316
6 *1:3 0.0100655
7 *5:A1 0.00758734
8 *1:4 0.0123406
9 *6:A2 0.00477757
*RES
1 *2:Y *1:1 118.666
2 *1:1 *3:A 99.1477
3 *2:Y *1:2 101.687
4 *1:2 *4:A 173.49
5 *1:2 *1:3 52.2195
6 *1:3 *5:A1 159.881
7 *1:1 *1:4 159.369
8 *1:4 *6:A2 100.673
*END
