*SPEF "ieee 1481-1999"
*DESIGN "case_s03_147514"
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

*D_NET *1 1.05125
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.223699
2 *1:1 0.247185
3 *3:B 0.0602441
4 *1:2 0.180558
5 *4:A 0.139371
6 *1:3 0.13907
7 *5:A 0.061125
*RES
1 *2:Y *1:1 251.273
2 *1:1 *3:B 103.858
3 *1:1 *1:2 71.0039
4 *1:2 *4:A 240.268
5 *2:Y *1:3 134.373
6 *1:3 *5:A 105.376
*END
