*SPEF "ieee 1481-1999"
*DESIGN "case_s05_1351383_heavy_slow"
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

*D_NET *1 0.0304279
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00496781
2 *1:1 0.0032605
3 *3:B1 0.000930302
4 *1:2 0.00447878
5 *4:A 0.00213731
6 *1:3 0.00318809
7 *5:B1 0.000993946
8 *1:4 0.00281153
9 *6:B 0.00146943
10 *1:5 0.00381653
11 *7:A1 0.00237368
*RES
1 *2:Y *1:1 30.1663
2 *1:1 *3:B1 19.6034
3 *1:1 *1:2 18.9358
4 *1:2 *4:A 45.0376
5 *2:Y *1:3 46.2352
6 *1:3 *5:B1 20.9446
7 *2:Y *1:4 28.2808
8 *1:4 *6:B 30.9641
9 *1:2 *1:5 30.4039
10 *1:5 *7:A1 50.0184
*END
