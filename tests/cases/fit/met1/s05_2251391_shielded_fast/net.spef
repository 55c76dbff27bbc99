*SPEF "ieee 1481-1999"
*DESIGN "case_s05_2251391_shielded_fast"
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
*7 sink5

*PORTS
in I

*D_NET *1 0.107264
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0203295
2 *1:1 0.0204354
3 *3:B1 0.00493484
4 *1:2 0.00706578
5 *4:A 0.00427565
6 *1:3 0.0144804
7 *5:A2 0.00703696
8 *1:4 0.0053899
9 *6:A 0.001539
10 *1:5 0.0127257
11 *7:A1 0.00905055
*RES
1 *2:Y *1:1 190.391
2 *1:1 *3:B1 103.988
3 *1:1 *1:2 58.794
4 *1:2 *4:A 90.097
5 *2:Y *1:3 156.849
6 *1:3 *5:A2 148.284
7 *2:Y *1:4 81.1466
8 *1:4 *6:A 32.4301
9 *1:1 *1:5 77.4443
10 *1:5 *7:A1 190.714
*END
