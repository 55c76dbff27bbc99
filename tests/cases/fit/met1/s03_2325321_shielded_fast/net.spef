*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2325321_shielded_fast"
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

*D_NET *1 0.168668
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0160398
2 *1:1 0.0457444
3 *3:B 0.00270255
4 *1:2 0.0572819
5 *4:B1 0.0341143
6 *1:3 0.00830981
7 *5:A2 0.00447548
*RES
1 *2:Y *1:1 337.993
2 *1:1 *3:B 56.9484
3 *1:1 *1:2 488.192
4 *1:2 *4:B1 718.86
5 *1:1 *1:3 80.7973
6 *1:3 *5:A2 94.308
*END
