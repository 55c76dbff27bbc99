*SPEF "ieee 1481-1999"
*DESIGN "case_s05_2436216_heavy_slow"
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

*D_NET *1 0.042599
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00141378
2 *1:1 0.00449811
3 *3:A 0.00160641
4 *1:2 0.00824574
5 *4:A1 0.00146284
6 *1:3 0.00909412
7 *5:A2 0.00266969
8 *1:4 0.00393346
9 *6:A 0.00160539
10 *1:5 0.00463904
11 *7:A2 0.00343042
*RES
1 *2:Y *1:1 2.43728
2 *1:1 *3:A 2.76937
3 *1:1 *1:2 2.54786
4 *1:2 *4:A1 2.52186
5 *1:2 *1:3 7.06192
6 *1:3 *5:A2 4.60241
7 *1:3 *1:4 4.01347
8 *1:4 *6:A 2.76762
9 *1:2 *1:5 2.0836
10 *1:5 *7:A2 5.91387
*END
