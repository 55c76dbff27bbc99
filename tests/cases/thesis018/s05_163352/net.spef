*SPEF "ieee 1481-1999"
*DESIGN "case_s05_163352"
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

*D_NET *1 0.00434282
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.000126552
2 *1:1 0.00058312
3 *3:B1 0.000227489
4 *1:2 0.000908081
5 *4:B 0.000213565
6 *1:3 0.000670362
7 *5:A 0.000271508
8 *1:4 0.000395507
9 *6:B 0.000248826
10 *1:5 0.000455537
11 *7:A 0.000242273
*RES
1 *2:Y *1:1 0.21817
2 *1:1 *3:B1 0.392179
3 *1:1 *1:2 0.39492
4 *1:2 *4:B 0.368175
5 *1:2 *1:3 0.434732
6 *1:3 *5:A 0.468067
7 *1:3 *1:4 0.25287
8 *1:4 *6:B 0.428963
9 *1:2 *1:5 0.367657
10 *1:5 *7:A 0.417666
*END
