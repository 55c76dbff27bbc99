*SPEF "ieee 1481-1999"
*DESIGN "case_s03_123757"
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

*D_NET *1 0.0244379
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.00119672
2 *1:1 0.00662273
3 *3:A1 0.00218747
4 *1:2 0.00752264
5 *4:A 0.00255675
6 *1:3 0.00303945
7 *5:A 0.00131211
*RES
1 *2:Y *1:1 2.06308
2 *1:1 *3:A1 3.77108
3 *1:1 *1:2 5.58308
4 *1:2 *4:A 4.40771
5 *1:2 *1:3 2.97785
6 *1:3 *5:A 2.26201
*END
