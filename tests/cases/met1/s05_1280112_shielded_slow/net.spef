*SPEF "ieee 1481-1999"
*DESIGN "case_s05_1280112_shielded_slow"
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

*D_NET *1 1.0474
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.149283
2 *1:1 0.0493221
3 *3:A 0.00166589
4 *1:2 0.212678
5 *4:A 0.0562619
6 *1:3 0.0984641
7 *5:A 0.0541957
8 *1:4 0.135954
9 *6:A1 0.0548034
10 *1:5 0.152699
11 *7:A 0.0820704
*RES
1 *2:Y *1:1 71.3874
2 *1:1 *3:A 35.1039
3 *2:Y *1:2 1586.01
4 *1:2 *4:A 1185.56
5 *1:1 *1:3 932.83
6 *1:3 *5:A 1142.02
7 *1:2 *1:4 1710.01
8 *1:4 *6:A1 1154.82
9 *2:Y *1:5 1488.3
10 *1:5 *7:A 1729.4
*END
