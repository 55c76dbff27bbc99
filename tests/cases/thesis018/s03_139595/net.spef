*SPEF "ieee 1481-1999"
*DESIGN "case_s03_139595"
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

*D_NET *1 0.00839209
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.00154035
2 *1:1 0.00263643
3 *3:A 0.000859017
4 *1:2 0.000976494
5 *4:A1 0.00032343
6 *1:3 0.00147325
7 *5:A 0.000583122
*RES
1 *2:Y *1:1 1.52963
2 *1:1 *3:A 1.4809
3 *2:Y *1:2 1.12585
4 *1:2 *4:A1 0.557576
5 *1:1 *1:3 1.53454
6 *1:3 *5:A 1.00527
*END
