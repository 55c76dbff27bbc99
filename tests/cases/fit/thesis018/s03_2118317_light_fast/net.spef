*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2118317_light_fast"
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

*D_NET *1 0.00916914
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.00155542
2 *1:1 0.00145699
3 *3:A1 0.00102898
4 *1:2 0.0022324
5 *4:B 0.000764172
6 *1:3 0.00123599
7 *5:A 0.000895185
*RES
1 *2:Y *1:1 0.737859
2 *1:1 *3:A1 1.77391
3 *2:Y *1:2 1.94361
4 *1:2 *4:B 1.31739
5 *1:2 *1:3 0.587537
6 *1:3 *5:A 1.54325
*END
