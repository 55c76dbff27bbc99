*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2029601_shielded_fast"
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

*D_NET *1 0.0884826
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0182119
2 *1:1 0.0268
3 *3:A 0.000440944
4 *1:2 0.000847176
5 *4:A 0.000585583
6 *1:3 0.0247413
7 *5:A1 0.0168557
*RES
1 *2:Y *1:1 383.763
2 *1:1 *3:A 9.29163
3 *1:1 *1:2 5.5123
4 *1:2 *4:A 12.3395
5 *1:1 *1:3 166.166
6 *1:3 *5:A1 355.186
*END
