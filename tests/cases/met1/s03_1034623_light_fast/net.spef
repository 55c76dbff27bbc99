*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1034623_light_fast"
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

*D_NET *1 0.00611146
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0017165
2 *1:1 0.00137354
3 *3:A 0.000711931
4 *1:2 0.000608582
5 *4:B 0.000321069
6 *1:3 0.00107361
7 *5:B1 0.000306232
*RES
1 *2:Y *1:1 13.9415
2 *1:1 *3:A 15.0019
3 *2:Y *1:2 6.05851
4 *1:2 *4:B 6.76561
5 *2:Y *1:3 16.1704
6 *1:3 *5:B1 6.45295
*END
