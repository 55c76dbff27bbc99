*SPEF "ieee 1481-1999"
*DESIGN "case_s05_543464"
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

*D_NET *1 0.0174524
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.00166773
2 *1:1 0.00284008
3 *3:A 0.00123984
4 *1:2 0.00179362
5 *4:A 0.000968614
6 *1:3 0.00333397
7 *5:A2 0.00066244
8 *1:4 0.00145508
9 *6:A2 0.000567655
10 *1:5 0.00190751
11 *7:A 0.00101591
*RES
1 *2:Y *1:1 16.3357
2 *1:1 *3:A 26.1261
3 *1:1 *1:2 17.3847
4 *1:2 *4:A 20.4108
5 *2:Y *1:3 18.8069
6 *1:3 *5:A2 13.959
7 *1:3 *1:4 18.6998
8 *1:4 *6:A2 11.9617
9 *1:3 *1:5 18.788
10 *1:5 *7:A 21.4073
*END
