*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2421430_light_slow"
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

*D_NET *1 0.00138786
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.000220528
2 *1:1 0.000164506
3 *3:B1 8.16516e-05
4 *1:2 0.00043924
5 *4:B 0.000148577
6 *1:3 0.000243172
7 *5:B1 9.01821e-05
*RES
1 *2:Y *1:1 0.142836
2 *1:1 *3:B1 0.140763
3 *2:Y *1:2 0.237343
4 *1:2 *4:B 0.256139
5 *1:2 *1:3 0.263746
6 *1:3 *5:B1 0.155469
*END
