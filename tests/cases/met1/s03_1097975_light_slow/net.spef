*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1097975_light_slow"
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

*D_NET *1 0.00382241
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.000565721
2 *1:1 0.000509377
3 *3:A 0.000251562
4 *1:2 0.00112189
5 *4:A1 0.000400615
6 *1:3 0.000693307
7 *5:A2 0.000279941
*RES
1 *2:Y *1:1 5.43272
2 *1:1 *3:A 5.30094
3 *2:Y *1:2 6.48823
4 *1:2 *4:A1 8.44181
5 *1:2 *1:3 8.71049
6 *1:3 *5:A2 5.89895
*END
