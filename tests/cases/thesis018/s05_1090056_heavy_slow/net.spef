*SPEF "ieee 1481-1999"
*DESIGN "case_s05_1090056_heavy_slow"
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

*D_NET *1 0.0397673
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0036869
2 *1:1 0.00621214
3 *3:A 0.00199518
4 *1:2 0.00592078
5 *4:A 0.00275
6 *1:3 0.00352966
7 *5:A 0.00181075
8 *1:4 0.00552582
9 *6:A 0.00254445
10 *1:5 0.00339553
11 *7:A1 0.00239611
*RES
1 *2:Y *1:1 4.30653
2 *1:1 *3:A 3.43958
3 *2:Y *1:2 2.0495
4 *1:2 *4:A 4.74085
5 *1:1 *1:3 2.96331
6 *1:3 *5:A 3.12164
7 *1:2 *1:4 3.41678
8 *1:4 *6:A 4.38651
9 *1:4 *1:5 1.72295
10 *1:5 *7:A1 4.13077
*END
