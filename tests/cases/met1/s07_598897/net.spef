*SPEF "ieee 1481-1999"
*DESIGN "case_s07_598897"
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

*D_NET *1 0.0533624
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.00657983
2 *1:1 0.00549561
3 *3:B 0.00236185
4 *1:2 0.00684132
5 *4:A1 0.00114349
6 *1:3 0.00408523
7 *5:A 0.00238595
8 *1:4 0.00592916
9 *6:A1 0.00101392
10 *1:5 0.00318586
11 *7:B1 0.0011133
12 *1:6 0.00589513
13 *8:A2 0.00316344
14 *1:7 0.00301926
15 *9:A 0.00114901
*RES
1 *2:Y *1:1 42.9423
2 *1:1 *3:B 49.7691
3 *1:1 *1:2 23.0929
4 *1:2 *4:A1 24.0958
5 *2:Y *1:3 35.8074
6 *1:3 *5:A 50.277
7 *2:Y *1:4 59.9014
8 *1:4 *6:A1 21.3654
9 *1:4 *1:5 43.6732
10 *1:5 *7:B1 23.4596
11 *1:2 *1:6 57.5625
12 *1:6 *8:A2 66.6604
13 *1:2 *1:7 39.4101
14 *1:7 *9:A 24.2121
*END
