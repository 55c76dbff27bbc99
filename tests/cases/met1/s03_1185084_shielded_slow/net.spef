*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1185084_shielded_slow"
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

*D_NET *1 0.0707406
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00882614
2 *1:1 0.0201058
3 *3:A 0.00419345
4 *1:2 0.0169996
5 *4:A1 0.00509302
6 *1:3 0.0101715
7 *5:B1 0.00535109
*RES
1 *2:Y *1:1 185.985
2 *1:1 *3:A 88.365
3 *1:1 *1:2 149.321
4 *1:2 *4:A1 107.321
5 *1:2 *1:3 101.576
6 *1:3 *5:B1 112.759
*END
