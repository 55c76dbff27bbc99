*SPEF "ieee 1481-1999"
*DESIGN "case_s07_234623"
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

*D_NET *1 0.202067
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.00790541
2 *1:1 0.0439691
3 *3:A2 0.0102118
4 *1:2 0.0207428
5 *4:A 0.00971112
6 *1:3 0.0186588
7 *5:A2 0.010935
8 *1:4 0.0184037
9 *6:A 0.00910204
10 *1:5 0.0113573
11 *7:A2 0.0073576
12 *1:6 0.0108844
13 *8:A1 0.00747411
14 *1:7 0.0102795
15 *9:A 0.0050748
*RES
1 *2:Y *1:1 7.74944
2 *1:1 *3:A2 17.6046
3 *1:1 *1:2 19.018
4 *1:2 *4:A 16.7415
5 *1:1 *1:3 13.3155
6 *1:3 *5:A2 18.8513
7 *1:1 *1:4 9.14032
8 *1:4 *6:A 15.6915
9 *1:4 *1:5 6.89527
10 *1:5 *7:A2 12.6841
11 *2:Y *1:6 5.87908
12 *1:6 *8:A1 12.885
13 *1:1 *1:7 8.97267
14 *1:7 *9:A 8.7487
*END
