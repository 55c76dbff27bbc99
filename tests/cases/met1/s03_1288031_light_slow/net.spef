*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1288031_light_slow"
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

*D_NET *1 0.00226686
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.000235768
2 *1:1 0.000596151
3 *3:A1 0.000168633
4 *1:2 0.000473097
5 *4:A 0.000162589
6 *1:3 0.000374691
7 *5:B 0.000255934
*RES
1 *2:Y *1:1 4.96813
2 *1:1 *3:A1 3.55346
3 *1:1 *1:2 4.04057
4 *1:2 *4:A 3.42611
5 *1:2 *1:3 2.50248
6 *1:3 *5:B 5.39307
*END
