*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2051780_light_slow"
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

*D_NET *1 0.00430652
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.00130119
2 *1:1 0.000784839
3 *3:B 0.000268823
4 *1:2 0.000804476
5 *4:A2 0.000241086
6 *1:3 0.000563944
7 *5:A 0.000342161
*RES
1 *2:Y *1:1 0.889585
2 *1:1 *3:B 0.463438
3 *2:Y *1:2 0.971256
4 *1:2 *4:A2 0.41562
5 *2:Y *1:3 0.382343
6 *1:3 *5:A 0.589868
*END
