*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1145489_light_slow"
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

*D_NET *1 0.0158228
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00361887
2 *1:1 0.00228161
3 *3:A 0.00105471
4 *1:2 0.00249436
5 *4:B 0.0014654
6 *1:3 0.00313541
7 *5:A1 0.0017724
*RES
1 *2:Y *1:1 25.8533
2 *1:1 *3:A 22.225
3 *2:Y *1:2 21.6823
4 *1:2 *4:B 30.8791
5 *2:Y *1:3 28.7216
6 *1:3 *5:A1 37.3482
*END
