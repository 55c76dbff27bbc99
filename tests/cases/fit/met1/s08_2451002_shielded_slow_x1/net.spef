*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2451002_shielded_slow_x1"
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
*9 sink7
*10 sink8

*PORTS
in I

*D_NET *1 0.399115
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_8
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0106439
2 *1:1 0.0609661
3 *3:A 0.011077
4 *1:2 0.0639058
5 *4:A 0.00774396
6 *1:3 0.0393912
7 *5:A 0.0145862
8 *1:4 0.0265195
9 *6:B 0.0114937
10 *1:5 0.0207582
11 *7:A 0.0142372
12 *1:6 0.0206103
13 *8:A 0.0123534
14 *1:7 0.0246666
15 *9:A2 0.0175181
16 *1:8 0.0293328
17 *10:A2 0.0133111
*RES
1 *2:Y *1:1 224.29
2 *1:1 *3:A 233.415
3 *1:1 *1:2 336.366
4 *1:2 *4:A 163.182
5 *1:2 *1:3 372.061
6 *1:3 *5:A 307.362
7 *1:1 *1:4 316.625
8 *1:4 *6:B 242.197
9 *1:2 *1:5 137.41
10 *1:5 *7:A 300.009
11 *1:1 *1:6 173.989
12 *1:6 *8:A 260.313
13 *1:3 *1:7 150.634
14 *1:7 *9:A2 369.143
15 *1:2 *1:8 337.611
16 *1:8 *10:A2 280.493
*END
