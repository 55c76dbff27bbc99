*SPEF "ieee 1481-1999"
*DESIGN "case_s04_2184854_shielded_slow"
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

*D_NET *1 0.159533
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0194742
2 *1:1 0.0261089
3 *3:A2 0.00786191
4 *1:2 0.0316252
5 *4:A 0.00461827
6 *1:3 0.0280171
7 *5:B 0.0121576
8 *1:4 0.0197951
9 *6:B 0.00987472
*RES
1 *2:Y *1:1 50.3112
2 *1:1 *3:A2 165.667
3 *2:Y *1:2 360.051
4 *1:2 *4:A 97.3167
5 *1:1 *1:3 334.192
6 *1:3 *5:B 256.187
7 *1:2 *1:4 209.043
8 *1:4 *6:B 208.081
*END
