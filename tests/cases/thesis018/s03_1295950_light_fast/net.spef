*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1295950_light_fast"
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

*PORTS
in I

*D_NET *1 0.00382144
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.000694512
2 *1:1 0.00106869
3 *3:A1 0.000304424
4 *1:2 0.000682413
5 *4:A 0.000323587
6 *1:3 0.000588195
7 *5:A 0.000159621
*RES
1 *2:Y *1:1 0.578707
2 *1:1 *3:A1 0.524811
3 *2:Y *1:2 0.618597
4 *1:2 *4:A 0.557848
5 *1:1 *1:3 0.738841
6 *1:3 *5:A 0.275178
*END
