*SPEF "ieee 1481-1999"
*DESIGN "case_s05_1082137_heavy_fast"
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

*D_NET *1 0.0376242
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00173055
2 *1:1 0.00737571
3 *3:B1 0.00275631
4 *1:2 0.00651295
5 *4:A 0.00131196
6 *1:3 0.00684325
7 *5:A 0.00209145
8 *1:4 0.00352801
9 *6:A 0.00200767
10 *1:5 0.00219285
11 *7:A2 0.00127353
*RES
1 *2:Y *1:1 36.4664
2 *1:1 *3:B1 58.0813
3 *1:1 *1:2 60.8742
4 *1:2 *4:A 27.6457
5 *1:2 *1:3 48.7217
6 *1:3 *5:A 44.0713
7 *1:3 *1:4 32.0367
8 *1:4 *6:A 42.3059
9 *1:3 *1:5 19.372
10 *1:5 *7:A2 26.836
*END
