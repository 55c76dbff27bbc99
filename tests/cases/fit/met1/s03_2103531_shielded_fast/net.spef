*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2103531_shielded_fast"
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

*D_NET *1 0.222613
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00690315
2 *1:1 0.0455571
3 *3:A2 0.0147183
4 *1:2 0.0658157
5 *4:A 0.0220054
6 *1:3 0.043744
7 *5:A1 0.0238694
*RES
1 *2:Y *1:1 145.464
2 *1:1 *3:A2 310.146
3 *1:1 *1:2 504.374
4 *1:2 *4:A 463.701
5 *1:2 *1:3 418.801
6 *1:3 *5:A1 502.978
*END
