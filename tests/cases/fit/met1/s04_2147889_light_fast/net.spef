*SPEF "ieee 1481-1999"
*DESIGN "case_s04_2147889_light_fast"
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

*D_NET *1 0.00843576
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00177846
2 *1:1 0.00138866
3 *3:B 0.00064219
4 *1:2 0.00113796
5 *4:A 0.000265724
6 *1:3 0.000970174
7 *5:B 0.000359057
8 *1:4 0.00117245
9 *6:A2 0.000721088
*RES
1 *2:Y *1:1 15.7297
2 *1:1 *3:B 13.5323
3 *2:Y *1:2 8.86875
4 *1:2 *4:A 5.59937
5 *2:Y *1:3 12.8775
6 *1:3 *5:B 7.56609
7 *1:2 *1:4 9.51106
8 *1:4 *6:A2 15.1949
*END
