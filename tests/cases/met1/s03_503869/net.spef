*SPEF "ieee 1481-1999"
*DESIGN "case_s03_503869"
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

*D_NET *1 0.0110095
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0018858
2 *1:1 0.00199456
3 *3:A2 0.00099715
4 *1:2 0.00276507
5 *4:A 0.00100282
6 *1:3 0.00161897
7 *5:B 0.000745125
*RES
1 *2:Y *1:1 21.0174
2 *1:1 *3:A2 21.0121
3 *2:Y *1:2 18.7205
4 *1:2 *4:A 21.1316
5 *1:2 *1:3 18.4139
6 *1:3 *5:B 15.7014
*END
