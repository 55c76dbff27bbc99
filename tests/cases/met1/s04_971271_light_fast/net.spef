*SPEF "ieee 1481-1999"
*DESIGN "case_s04_971271_light_fast"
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

*D_NET *1 0.0180156
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.0027192
2 *1:1 0.00276377
3 *3:A2 0.000547596
4 *1:2 0.00420392
5 *4:A 0.00161514
6 *1:3 0.00245205
7 *5:B 0.0010334
8 *1:4 0.00217685
9 *6:A 0.000503703
*RES
1 *2:Y *1:1 22.0425
2 *1:1 *3:A2 11.539
3 *1:1 *1:2 24.657
4 *1:2 *4:A 34.0345
5 *1:2 *1:3 29.8939
6 *1:3 *5:B 21.776
7 *2:Y *1:4 35.2568
8 *1:4 *6:A 10.6141
*END
