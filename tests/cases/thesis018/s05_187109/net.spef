*SPEF "ieee 1481-1999"
*DESIGN "case_s05_187109"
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

*D_NET *1 0.0739473
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.0058999
2 *1:1 0.0135509
3 *3:B1 0.00490471
4 *1:2 0.00567692
5 *4:B 0.00358551
6 *1:3 0.0152613
7 *5:B 0.00543878
8 *1:4 0.00687581
9 *6:A 0.00337097
10 *1:5 0.00752264
11 *7:A 0.00185987
*RES
1 *2:Y *1:1 4.12897
2 *1:1 *3:B1 8.45547
3 *1:1 *1:2 3.60548
4 *1:2 *4:B 6.18124
5 *1:1 *1:3 7.17119
6 *1:3 *5:B 9.37618
7 *2:Y *1:4 6.04216
8 *1:4 *6:A 5.81139
9 *1:3 *1:5 9.76234
10 *1:5 *7:A 3.20631
*END
