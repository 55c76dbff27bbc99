*SPEF "ieee 1481-1999"
*DESIGN "case_s05_179190"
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

*D_NET *1 0.0311978
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.00288327
2 *1:1 0.00508304
3 *3:A 0.00218725
4 *1:2 0.00342249
5 *4:B1 0.00130721
6 *1:3 0.00234538
7 *5:A 0.00134399
8 *1:4 0.00477738
9 *6:B 0.00190136
10 *1:5 0.00386055
11 *7:A 0.0020859
*RES
1 *2:Y *1:1 3.24426
2 *1:1 *3:A 3.77072
3 *1:1 *1:2 1.74793
4 *1:2 *4:B1 2.25356
5 *2:Y *1:3 1.72635
6 *1:3 *5:A 2.31697
7 *1:2 *1:4 1.8987
8 *1:4 *6:B 3.27784
9 *1:4 *1:5 3.05942
10 *1:5 *7:A 3.59598
*END
