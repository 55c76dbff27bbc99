*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2073959_light_fast"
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

*D_NET *1 0.00381146
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.000475573
2 *1:1 0.00144488
3 *3:B1 0.000422378
4 *1:2 0.000617967
5 *4:A 0.000251559
6 *1:3 0.000389812
7 *5:B 0.000209286
*RES
1 *2:Y *1:1 10.0213
2 *1:1 *3:B1 8.90039
3 *1:1 *1:2 7.72099
4 *1:2 *4:A 5.30089
5 *1:1 *1:3 3.80407
6 *1:3 *5:B 4.41011
*END
