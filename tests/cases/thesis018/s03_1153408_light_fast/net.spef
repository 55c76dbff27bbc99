*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1153408_light_fast"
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

*D_NET *1 0.00164131
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.000170852
2 *1:1 0.000396203
3 *3:A1 0.000107762
4 *1:2 0.000386836
5 *4:A 0.000179655
6 *1:3 0.000244799
7 *5:A1 0.000155205
*RES
1 *2:Y *1:1 0.294541
2 *1:1 *3:A1 0.185777
3 *1:1 *1:2 0.202716
4 *1:2 *4:A 0.309716
5 *1:2 *1:3 0.154454
6 *1:3 *5:A1 0.267566
*END
