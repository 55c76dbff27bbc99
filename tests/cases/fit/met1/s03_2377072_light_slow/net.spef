*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2377072_light_slow"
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

*PORTS
in I

*D_NET *1 0.00111592
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.000191288
2 *1:1 0.000259412
3 *3:A2 7.11817e-05
4 *1:2 0.000199149
5 *4:A 0.000100866
6 *1:3 0.000194622
7 *5:B 9.93971e-05
*RES
1 *2:Y *1:1 1.9598
2 *1:1 *3:A2 1.49995
3 *2:Y *1:2 2.07104
4 *1:2 *4:A 2.12545
5 *1:1 *1:3 2.0066
6 *1:3 *5:B 2.09451
*END
