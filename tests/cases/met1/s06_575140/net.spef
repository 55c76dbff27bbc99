*SPEF "ieee 1481-1999"
*DESIGN "case_s06_575140"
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
*8 sink6

*PORTS
in I

*D_NET *1 0.225987
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.0221717
2 *1:1 0.0329938
3 *3:B 0.00875501
4 *1:2 0.0200413
5 *4:A2 0.00985563
6 *1:3 0.0238871
7 *5:A 0.00798195
8 *1:4 0.0274466
9 *6:A1 0.00585224
10 *1:5 0.0192454
11 *7:A 0.0115884
12 *1:6 0.0232266
13 *8:A 0.0129416
*RES
1 *2:Y *1:1 252.57
2 *1:1 *3:B 184.487
3 *2:Y *1:2 214.634
4 *1:2 *4:A2 207.679
5 *1:1 *1:3 258.193
6 *1:3 *5:A 168.197
7 *1:3 *1:4 76.9624
8 *1:4 *6:A1 123.319
9 *1:4 *1:5 161.349
10 *1:5 *7:A 244.192
11 *1:4 *1:6 216.727
12 *1:6 *8:A 272.706
*END
