*SPEF "ieee 1481-1999"
*DESIGN "case_s05_195028"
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
*7 sink5

*PORTS
in I

*D_NET *1 0.0132028
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.00063428
2 *1:1 0.00208185
3 *3:A 0.000533394
4 *1:2 0.00378036
5 *4:A 0.000528266
6 *1:3 0.00117482
7 *5:B 0.000353322
8 *1:4 0.00149702
9 *6:A 0.000904855
10 *1:5 0.00131945
11 *7:A 0.000395201
*RES
1 *2:Y *1:1 1.09347
2 *1:1 *3:A 0.919545
3 *1:1 *1:2 1.57599
4 *1:2 *4:A 0.910703
5 *1:2 *1:3 1.41622
6 *1:3 *5:B 0.609109
7 *1:2 *1:4 1.02087
8 *1:4 *6:A 1.55992
9 *1:2 *1:5 1.59336
10 *1:5 *7:A 0.681307
*END
