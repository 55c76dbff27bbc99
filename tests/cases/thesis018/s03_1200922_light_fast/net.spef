*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1200922_light_fast"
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

*D_NET *1 0.0061815
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.000814422
2 *1:1 0.00205946
3 *3:B 0.000391395
4 *1:2 0.000843874
5 *4:A 0.000555937
6 *1:3 0.00104106
7 *5:A 0.000475356
*RES
1 *2:Y *1:1 1.40402
2 *1:1 *3:B 0.674745
3 *1:1 *1:2 0.49639
4 *1:2 *4:A 0.958407
5 *1:1 *1:3 0.975252
6 *1:3 *5:A 0.819489
*END
