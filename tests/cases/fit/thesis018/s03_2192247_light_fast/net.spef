*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2192247_light_fast"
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

*D_NET *1 0.00357036
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.000724212
2 *1:1 0.000618646
3 *3:A 0.000335608
4 *1:2 0.000634601
5 *4:A 0.000415159
6 *1:3 0.000531933
7 *5:A 0.000310201
*RES
1 *2:Y *1:1 0.487943
2 *1:1 *3:A 0.578571
3 *2:Y *1:2 0.378306
4 *1:2 *4:A 0.715714
5 *2:Y *1:3 0.382255
6 *1:3 *5:A 0.534771
*END
