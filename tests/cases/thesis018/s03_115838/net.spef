*SPEF "ieee 1481-1999"
*DESIGN "case_s03_115838"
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

*D_NET *1 0.0455712
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.00557881
2 *1:1 0.00457266
3 *3:A 0.00238226
4 *1:2 0.0145983
5 *4:A2 0.00530618
6 *1:3 0.00951832
7 *5:A 0.00361465
*RES
1 *2:Y *1:1 3.77614
2 *1:1 *3:A 4.1069
3 *2:Y *1:2 5.84144
4 *1:2 *4:A2 9.14758
5 *1:2 *1:3 10.1776
6 *1:3 *5:A 6.23147
*END
