*SPEF "ieee 1481-1999"
*DESIGN "case_s04_511788"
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
*6 sink4

*PORTS
in I

*D_NET *1 0.0145021
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00179695
2 *1:1 0.00239598
3 *3:A 0.00127126
4 *1:2 0.0020234
5 *4:A1 0.000754583
6 *1:3 0.00235339
7 *5:B 0.00160089
8 *1:4 0.00174711
9 *6:A2 0.000558559
*RES
1 *2:Y *1:1 12.8203
2 *1:1 *3:A 26.7881
3 *1:1 *1:2 10.88
4 *1:2 *4:A1 15.9007
5 *1:2 *1:3 15.8567
6 *1:3 *5:B 33.7342
7 *2:Y *1:4 25.0452
8 *1:4 *6:A2 11.77
*END
