*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1066299_light_fast"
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

*D_NET *1 0.00188614
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.000257618
2 *1:1 0.000453265
3 *3:A1 0.000173203
4 *1:2 0.000336176
5 *4:A 0.00014771
6 *1:3 0.000342094
7 *5:A 0.000176073
*RES
1 *2:Y *1:1 1.93014
2 *1:1 *3:A1 3.64975
3 *1:1 *1:2 3.97138
4 *1:2 *4:A 3.11256
5 *2:Y *1:3 3.49841
6 *1:3 *5:A 3.71024
*END
