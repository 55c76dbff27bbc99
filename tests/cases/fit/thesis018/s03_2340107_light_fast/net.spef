*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2340107_light_fast"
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

*D_NET *1 0.0105087
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00192559
2 *1:1 0.00248627
3 *3:B1 0.000852045
4 *1:2 0.00214784
5 *4:A2 0.00101804
6 *1:3 0.00145869
7 *5:A2 0.000620253
*RES
1 *2:Y *1:1 1.37189
2 *1:1 *3:B1 1.46888
3 *2:Y *1:2 1.94773
4 *1:2 *4:A2 1.75504
5 *1:1 *1:3 1.44543
6 *1:3 *5:A2 1.06928
*END
