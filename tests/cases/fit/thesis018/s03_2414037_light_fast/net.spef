*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2414037_light_fast"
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

*D_NET *1 0.000647091
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 5.19093e-05
2 *1:1 0.000212864
3 *3:A 5.22274e-05
4 *1:2 0.000109165
5 *4:A1 5.48136e-05
6 *1:3 0.000110244
7 *5:B 5.58679e-05
*RES
1 *2:Y *1:1 0.0894891
2 *1:1 *3:A 0.0900373
3 *1:1 *1:2 0.0936986
4 *1:2 *4:A1 0.0944959
5 *1:1 *1:3 0.0937418
6 *1:3 *5:B 0.0963134
*END
