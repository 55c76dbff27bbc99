*SPEF "ieee 1481-1999"
*DESIGN "case_s03_979190_light_slow"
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

*D_NET *1 0.0026328
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.000156681
2 *1:1 0.000913086
3 *3:A 0.000283968
4 *1:2 0.000354247
5 *4:A 0.000169561
6 *1:3 0.000521504
7 *5:B 0.000233753
*RES
1 *2:Y *1:1 0.27011
2 *1:1 *3:A 0.489546
3 *1:1 *1:2 0.31839
4 *1:2 *4:A 0.292314
5 *1:1 *1:3 0.496068
6 *1:3 *5:B 0.402978
*END
