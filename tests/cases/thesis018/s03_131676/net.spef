*SPEF "ieee 1481-1999"
*DESIGN "case_s03_131676"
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

*D_NET *1 0.0478852
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.0046015
2 *1:1 0.0119488
3 *3:A 0.0051893
4 *1:2 0.0061261
5 *4:A 0.0033814
6 *1:3 0.0107704
7 *5:A 0.00586767
*RES
1 *2:Y *1:1 3.20102
2 *1:1 *3:A 8.94609
3 *2:Y *1:2 4.73173
4 *1:2 *4:A 5.82936
5 *1:1 *1:3 8.45204
6 *1:3 *5:A 10.1156
*END
