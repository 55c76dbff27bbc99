*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2303142_light_slow"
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

*D_NET *1 0.00443339
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.000810051
2 *1:1 0.00145737
3 *3:A2 0.000499639
4 *1:2 0.000509212
5 *4:A 0.000188112
6 *1:3 0.000718895
7 *5:A 0.000250116
*RES
1 *2:Y *1:1 10.3032
2 *1:1 *3:A2 10.5285
3 *2:Y *1:2 6.76626
4 *1:2 *4:A 3.96391
5 *1:1 *1:3 9.87818
6 *1:3 *5:A 5.27047
*END
