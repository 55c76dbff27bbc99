*SPEF "ieee 1481-1999"
*DESIGN "case_s05_1359302_heavy_fast"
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

*D_NET *1 0.0359862
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00411484
2 *1:1 0.0062212
3 *3:B 0.0023885
4 *1:2 0.00518502
5 *4:A2 0.00164064
6 *1:3 0.00452376
7 *5:A 0.000956195
8 *1:4 0.00398659
9 *6:B 0.00210934
10 *1:5 0.00323919
11 *7:B 0.00162088
*RES
1 *2:Y *1:1 3.85749
2 *1:1 *3:B 4.11765
3 *1:1 *1:2 2.74989
4 *1:2 *4:A2 2.82837
5 *1:2 *1:3 3.36044
6 *1:3 *5:A 1.64843
7 *2:Y *1:4 3.23628
8 *1:4 *6:B 3.6364
9 *1:3 *1:5 2.78987
10 *1:5 *7:B 2.79432
*END
