*SPEF "ieee 1481-1999"
*DESIGN "case_s03_915838_light_slow"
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

*D_NET *1 0.0009853
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.000264565
2 *1:1 0.000155425
3 *3:A 7.38832e-05
4 *1:2 0.000167273
5 *4:A 7.30307e-05
6 *1:3 0.000169952
7 *5:A 8.11708e-05
*RES
1 *2:Y *1:1 0.140574
2 *1:1 *3:A 0.127371
3 *2:Y *1:2 0.162469
4 *1:2 *4:A 0.125901
5 *2:Y *1:3 0.153053
6 *1:3 *5:A 0.139934
*END
