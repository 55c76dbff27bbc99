*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2295749_light_fast"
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

*D_NET *1 0.00402351
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.000169949
2 *1:1 0.000747364
3 *3:A1 0.000249912
4 *1:2 0.00113697
5 *4:A 0.000363257
6 *1:3 0.000901135
7 *5:B 0.000454924
*RES
1 *2:Y *1:1 3.58118
2 *1:1 *3:A1 5.26619
3 *1:1 *1:2 6.90117
4 *1:2 *4:A 7.65459
5 *1:2 *1:3 9.40261
6 *1:3 *5:B 9.58622
*END
