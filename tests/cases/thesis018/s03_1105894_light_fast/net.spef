*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1105894_light_fast"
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

*D_NET *1 0.00154073
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.000415252
2 *1:1 0.000211753
3 *3:B 9.01156e-05
4 *1:2 0.000233904
5 *4:A 0.000107037
6 *1:3 0.000324709
7 *5:B 0.000157961
*RES
1 *2:Y *1:1 0.209696
2 *1:1 *3:B 0.155355
3 *2:Y *1:2 0.218712
4 *1:2 *4:A 0.184527
5 *2:Y *1:3 0.287464
6 *1:3 *5:B 0.272317
*END
