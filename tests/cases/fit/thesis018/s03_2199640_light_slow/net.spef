*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2199640_light_slow"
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

*D_NET *1 0.0101885
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.00182876
2 *1:1 0.00220227
3 *3:A2 0.00126961
4 *1:2 0.00230978
5 *4:A1 0.000412936
6 *1:3 0.00158296
7 *5:A 0.000582213
*RES
1 *2:Y *1:1 1.60786
2 *1:1 *3:A2 2.18875
3 *2:Y *1:2 1.54483
4 *1:2 *4:A1 0.711881
5 *1:2 *1:3 1.72523
6 *1:3 *5:A 1.00371
*END
