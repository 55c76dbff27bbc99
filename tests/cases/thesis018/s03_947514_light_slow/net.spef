*SPEF "ieee 1481-1999"
*DESIGN "case_s03_947514_light_slow"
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

*D_NET *1 0.00854506
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.00171477
2 *1:1 0.00172791
3 *3:B1 0.000768137
4 *1:2 0.00181163
5 *4:B 0.00052273
6 *1:3 0.0012669
7 *5:A 0.000732986
*RES
1 *2:Y *1:1 1.6546
2 *1:1 *3:B1 1.32423
3 *2:Y *1:2 1.30157
4 *1:2 *4:B 0.901159
5 *1:2 *1:3 0.920438
6 *1:3 *5:A 1.26363
*END
