*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1137570_shielded_slow"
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

*D_NET *1 0.0857294
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0109281
2 *1:1 0.0263686
3 *3:A 0.000664471
4 *1:2 0.0308762
5 *4:B1 0.0156688
6 *1:3 0.000827289
7 *5:B 0.000395935
*RES
1 *2:Y *1:1 221.188
2 *1:1 *3:A 14.0018
3 *1:1 *1:2 320.453
4 *1:2 *4:B1 330.175
5 *2:Y *1:3 9.08955
6 *1:3 *5:B 8.34319
*END
