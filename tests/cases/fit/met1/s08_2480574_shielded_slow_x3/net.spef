*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2480574_shielded_slow_x3"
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

*D_NET *1 0.299393
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.0335595
2 *1:1 0.0633391
3 *3:A 0.0024286
4 *1:2 0.0660143
5 *4:B1 0.00464443
6 *1:3 0.0102751
7 *5:B 0.00487403
8 *1:4 0.0139067
9 *6:B 0.00618994
10 *1:5 0.0444076
11 *7:A 0.0179097
12 *1:6 0.00545806
13 *8:B 0.00264681
14 *1:7 0.010186
15 *9:A 0.00520623
16 *1:8 0.00527072
17 *10:A 0.00307651
*RES
1 *2:Y *1:1 652.598
2 *1:1 *3:A 51.1758
3 *1:1 *1:2 630.915
4 *1:2 *4:B1 97.868
5 *2:Y *1:3 54.5727
6 *1:3 *5:B 102.706
7 *1:2 *1:4 103.912
8 *1:4 *6:B 130.435
9 *1:2 *1:5 558.366
10 *1:5 *7:A 377.396
11 *1:3 *1:6 59.2389
12 *1:6 *8:B 55.7739
13 *1:4 *1:7 58.6967
14 *1:7 *9:A 109.706
15 *1:7 *1:8 46.2367
16 *1:8 *10:A 64.8286
*END
