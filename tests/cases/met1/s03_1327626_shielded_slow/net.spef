*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1327626_shielded_slow"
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

*D_NET *1 0.155879
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0338601
2 *1:1 0.0718596
3 *3:B1 0.0346301
4 *1:2 0.00469444
5 *4:A 0.00283022
6 *1:3 0.00475466
7 *5:A2 0.00324941
*RES
1 *2:Y *1:1 713.503
2 *1:1 *3:B1 729.73
3 *1:1 *1:2 39.2832
4 *1:2 *4:A 59.6387
5 *1:1 *1:3 31.7188
6 *1:3 *5:A2 68.472
*END
