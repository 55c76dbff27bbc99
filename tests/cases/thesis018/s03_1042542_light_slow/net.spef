*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1042542_light_slow"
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

*D_NET *1 0.00469877
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.000229057
2 *1:1 0.000959936
3 *3:A1 0.000507045
4 *1:2 0.000970996
5 *4:A 0.000400396
6 *1:3 0.000989053
7 *5:A 0.000642288
*RES
1 *2:Y *1:1 0.394882
2 *1:1 *3:A1 0.87412
3 *1:1 *1:2 0.385879
4 *1:2 *4:A 0.690263
5 *1:2 *1:3 0.597806
6 *1:3 *5:A 1.10727
*END
