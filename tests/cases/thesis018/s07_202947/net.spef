*SPEF "ieee 1481-1999"
*DESIGN "case_s07_202947"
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
*8 sink6
*9 sink7

*PORTS
in I

*D_NET *1 0.00416787
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.000390481
2 *1:1 0.0003808
3 *3:A 0.000137757
4 *1:2 0.000479659
5 *4:A2 0.000141232
6 *1:3 0.000306418
7 *5:A1 0.00012201
8 *1:4 0.000433294
9 *6:A 0.000158907
10 *1:5 0.000394199
11 *7:A 0.000190915
12 *1:6 0.000331656
13 *8:B 0.000148849
14 *1:7 0.000370722
15 *9:B 0.000180969
*RES
1 *2:Y *1:1 0.162688
2 *1:1 *3:A 0.237486
3 *1:1 *1:2 0.256306
4 *1:2 *4:A2 0.243477
5 *2:Y *1:3 0.160031
6 *1:3 *5:A1 0.210339
7 *1:3 *1:4 0.157878
8 *1:4 *6:A 0.273948
9 *2:Y *1:5 0.350451
10 *1:5 *7:A 0.329128
11 *1:4 *1:6 0.315151
12 *1:6 *8:B 0.256607
13 *1:2 *1:7 0.327125
14 *1:7 *9:B 0.311981
*END
