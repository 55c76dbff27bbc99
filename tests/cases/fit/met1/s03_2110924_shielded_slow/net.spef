*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2110924_shielded_slow"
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

*D_NET *1 0.249795
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00375232
2 *1:1 0.0557381
3 *3:A 0.0424569
4 *1:2 0.0603579
5 *4:A 0.00728601
6 *1:3 0.0618734
7 *5:B 0.0183304
*RES
1 *2:Y *1:1 79.0693
2 *1:1 *3:A 894.657
3 *1:1 *1:2 200.795
4 *1:2 *4:A 153.532
5 *1:2 *1:3 917.543
6 *1:3 *5:B 386.261
*END
