*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1343464_light_fast"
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

*D_NET *1 0.000941961
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.000232489
2 *1:1 0.000142383
3 *3:B 6.70516e-05
4 *1:2 0.000188563
5 *4:A2 0.000103978
6 *1:3 0.000140035
7 *5:A1 6.74618e-05
*RES
1 *2:Y *1:1 0.129868
2 *1:1 *3:B 0.115594
3 *2:Y *1:2 0.145819
4 *1:2 *4:A2 0.179254
5 *2:Y *1:3 0.125112
6 *1:3 *5:A1 0.116301
*END
