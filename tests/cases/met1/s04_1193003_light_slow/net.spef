*SPEF "ieee 1481-1999"
*DESIGN "case_s04_1193003_light_slow"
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

*D_NET *1 0.00124628
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 6.15022e-05
2 *1:1 0.000350747
3 *3:B1 6.8172e-05
4 *1:2 0.000144709
5 *4:A 8.23022e-05
6 *1:3 0.000187265
7 *5:B1 9.42277e-05
8 *1:4 0.00016149
9 *6:B1 9.58621e-05
*RES
1 *2:Y *1:1 1.29598
2 *1:1 *3:B1 1.43653
3 *1:1 *1:2 1.31504
4 *1:2 *4:A 1.73428
5 *1:1 *1:3 1.9605
6 *1:3 *5:B1 1.98558
7 *1:1 *1:4 1.38292
8 *1:4 *6:B1 2.02002
*END
