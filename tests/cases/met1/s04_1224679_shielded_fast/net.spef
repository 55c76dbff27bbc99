*SPEF "ieee 1481-1999"
*DESIGN "case_s04_1224679_shielded_fast"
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
*6 sink4

*PORTS
in I

*D_NET *1 0.0678344
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.014169
2 *1:1 0.0107787
3 *3:B 0.00367873
4 *1:2 0.00859073
5 *4:B1 0.00415825
6 *1:3 0.0101234
7 *5:A 0.004025
8 *1:4 0.00788625
9 *6:A2 0.00442433
*RES
1 *2:Y *1:1 149.612
2 *1:1 *3:B 77.5186
3 *2:Y *1:2 93.4017
4 *1:2 *4:B1 87.6232
5 *2:Y *1:3 55.557
6 *1:3 *5:A 84.8154
7 *1:3 *1:4 72.9501
8 *1:4 *6:A2 93.23
*END
