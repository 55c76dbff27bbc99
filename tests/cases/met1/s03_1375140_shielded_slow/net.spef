*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1375140_shielded_slow"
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

*D_NET *1 0.0764446
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.0196079
2 *1:1 0.0371869
3 *3:A2 0.0178201
4 *1:2 0.000440595
5 *4:A 0.000254821
6 *1:3 0.000780607
7 *5:A 0.000353718
*RES
1 *2:Y *1:1 404.185
2 *1:1 *3:A2 375.508
3 *1:1 *1:2 3.91466
4 *1:2 *4:A 5.36961
5 *2:Y *1:3 8.99546
6 *1:3 *5:A 7.45359
*END
