*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2036994_shielded_slow"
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

*D_NET *1 0.0872647
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0187959
2 *1:1 0.0421769
3 *3:A1 0.0209307
4 *1:2 0.00184273
5 *4:A 0.000612465
6 *1:3 0.00206303
7 *5:B 0.000843009
*RES
1 *2:Y *1:1 396.069
2 *1:1 *3:A1 441.055
3 *1:1 *1:2 25.9244
4 *1:2 *4:A 12.9059
5 *1:1 *1:3 25.7083
6 *1:3 *5:B 17.764
*END
