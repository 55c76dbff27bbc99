*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1177165_shielded_fast"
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

*D_NET *1 0.134478
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0209336
2 *1:1 0.0214927
3 *3:A1 0.00988967
4 *1:2 0.0388291
5 *4:A 0.0185219
6 *1:3 0.017894
7 *5:A2 0.0069173
*RES
1 *2:Y *1:1 244.5
2 *1:1 *3:A1 208.396
3 *2:Y *1:2 196.615
4 *1:2 *4:A 390.295
5 *1:2 *1:3 231.303
6 *1:3 *5:A2 145.762
*END
