*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2000029_light_fast"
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

*D_NET *1 0.00570178
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00111114
2 *1:1 0.00143033
3 *3:B1 0.000561403
4 *1:2 0.000875051
5 *4:A1 0.00057538
6 *1:3 0.000845181
7 *5:B 0.000303293
*RES
1 *2:Y *1:1 11.9953
2 *1:1 *3:B1 11.8299
3 *1:1 *1:2 6.3147
4 *1:2 *4:A1 12.1245
5 *2:Y *1:3 11.4187
6 *1:3 *5:B 6.39103
*END
