*SPEF "ieee 1481-1999"
*DESIGN "case_s05_1240517_light_slow"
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

*D_NET *1 0.0393016
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00249593
2 *1:1 0.00660907
3 *3:A2 0.00161858
4 *1:2 0.002177
5 *4:A 0.00112337
6 *1:3 0.00665291
7 *5:A 0.00272978
8 *1:4 0.00773673
9 *6:A2 0.0032376
10 *1:5 0.00346879
11 *7:B 0.00145187
*RES
1 *2:Y *1:1 52.5946
2 *1:1 *3:A2 34.1068
3 *1:1 *1:2 22.2023
4 *1:2 *4:A 23.6718
5 *1:1 *1:3 30.3634
6 *1:3 *5:A 57.5222
7 *1:3 *1:4 52.3053
8 *1:4 *6:A2 68.2231
9 *1:4 *1:5 42.5008
10 *1:5 *7:B 30.5939
*END
