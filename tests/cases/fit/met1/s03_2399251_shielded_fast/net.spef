*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2399251_shielded_fast"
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

*D_NET *1 0.076685
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0107066
2 *1:1 0.023344
3 *3:A 4.23715e-05
4 *1:2 0.0216718
5 *4:A2 4.23715e-05
6 *1:3 0.0149561
7 *5:A2 0.00592173
*RES
1 *2:Y *1:1 225.61
2 *1:1 *3:A 0.892857
3 *1:1 *1:2 265.405
4 *1:2 *4:A2 0.892857
5 *1:2 *1:3 190.373
6 *1:3 *5:A2 124.783
*END
