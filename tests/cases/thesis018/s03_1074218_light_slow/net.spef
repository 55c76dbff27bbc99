*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1074218_light_slow"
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

*D_NET *1 0.00106941
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.000197851
2 *1:1 0.000270695
3 *3:B1 8.96509e-05
4 *1:2 0.00016746
5 *4:A 9.05465e-05
6 *1:3 0.000173464
7 *5:A 7.97438e-05
*RES
1 *2:Y *1:1 0.179517
2 *1:1 *3:B1 0.154554
3 *1:1 *1:2 0.132594
4 *1:2 *4:A 0.156098
5 *2:Y *1:3 0.161569
6 *1:3 *5:A 0.137474
*END
