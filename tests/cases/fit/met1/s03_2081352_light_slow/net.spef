*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2081352_light_slow"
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

*D_NET *1 0.00602435
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.000427336
2 *1:1 0.00158771
3 *3:A 0.00047573
4 *1:2 0.00179759
5 *4:A 0.000533617
6 *1:3 0.00089085
7 *5:A 0.000311522
*RES
1 *2:Y *1:1 9.00487
2 *1:1 *3:A 10.0246
3 *1:1 *1:2 14.427
4 *1:2 *4:A 11.2444
5 *1:2 *1:3 12.2077
6 *1:3 *5:A 6.56443
*END
