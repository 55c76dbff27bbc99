*SPEF "ieee 1481-1999"
*DESIGN "case_s05_535545"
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

*D_NET *1 0.131297
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0037396
2 *1:1 0.0247621
3 *3:A 0.0052254
4 *1:2 0.0230478
5 *4:B 0.00884298
6 *1:3 0.00862739
7 *5:A2 0.00303081
8 *1:4 0.0226979
9 *6:A2 0.00856949
10 *1:5 0.0148466
11 *7:A 0.00790706
*RES
1 *2:Y *1:1 78.8013
2 *1:1 *3:A 110.11
3 *1:1 *1:2 181.393
4 *1:2 *4:B 186.34
5 *1:2 *1:3 117.932
6 *1:3 *5:A2 63.8655
7 *1:1 *1:4 151.485
8 *1:4 *6:A2 180.577
9 *1:4 *1:5 146.23
10 *1:5 *7:A 166.619
*END
