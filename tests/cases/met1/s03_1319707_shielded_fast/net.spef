*SPEF "ieee 1481-1999"
*DESIGN "case_s03_1319707_shielded_fast"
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

*D_NET *1 0.147288
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0198449
2 *1:1 0.0595798
3 *3:A 0.000121744
4 *1:2 0.000191327
5 *4:B 9.73351e-05
6 *1:3 0.0535798
7 *5:A2 0.0138727
*RES
1 *2:Y *1:1 416.194
2 *1:1 *3:A 2.5654
3 *2:Y *1:2 1.9806
4 *1:2 *4:B 2.05106
5 *1:1 *1:3 836.712
6 *1:3 *5:A2 292.328
*END
