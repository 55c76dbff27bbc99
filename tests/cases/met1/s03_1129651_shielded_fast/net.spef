*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1129651_shielded_fast"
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

*D_NET *1 0.109442
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0300346
2 *1:1 0.00961181
3 *3:A2 0.00336503
4 *1:2 0.00430986
5 *4:A 0.00172941
6 *1:3 0.0433797
7 *5:B 0.0170114
*RES
1 *2:Y *1:1 77.2573
2 *1:1 *3:A2 70.9084
3 *1:1 *1:2 54.3756
4 *1:2 *4:A 36.4423
5 *2:Y *1:3 555.636
6 *1:3 *5:B 358.466
*END
