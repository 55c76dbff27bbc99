*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2406644_shielded_slow"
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

*D_NET *1 0.0779954
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0266461
2 *1:1 0.0378872
3 *3:B 0.0107433
4 *1:2 0.00118414
5 *4:A 0.000261429
6 *1:3 0.000849044
7 *5:B 0.000424163
*RES
1 *2:Y *1:1 561.49
2 *1:1 *3:B 226.383
3 *1:1 *1:2 10.4903
4 *1:2 *4:A 5.50886
5 *1:2 *1:3 8.95314
6 *1:3 *5:B 8.93801
*END
