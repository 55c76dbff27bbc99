*SPEF "ieee 1481-1999"
*DESIGN "case_s03_939595_light_fast"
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

*D_NET *1 0.00236078
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.00018113
2 *1:1 0.000608357
3 *3:A 0.000224937
4 *1:2 0.000547632
5 *4:B1 0.000101764
6 *1:3 0.000470272
7 *5:A 0.000226693
*RES
1 *2:Y *1:1 3.8168
2 *1:1 *3:A 4.7399
3 *1:1 *1:2 4.26267
4 *1:2 *4:B1 2.14438
5 *1:2 *1:3 5.13271
6 *1:3 *5:A 4.77691
*END
