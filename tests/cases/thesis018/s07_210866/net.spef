*SPEF "ieee 1481-1999"
*DESIGN "case_s07_210866"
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

*D_NET *1 0.088136
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0136694
2 *1:1 0.00737942
3 *3:A2 0.00458731
4 *1:2 0.0098381
5 *4:A 0.00150047
6 *1:3 0.00975634
7 *5:A1 0.00319765
8 *1:4 0.0078433
9 *6:A 0.00295469
10 *1:5 0.0051479
11 *7:A 0.00258906
12 *1:6 0.00444637
13 *8:A 0.00250562
14 *1:7 0.00856418
15 *9:A 0.00415619
*RES
1 *2:Y *1:1 4.81345
2 *1:1 *3:A2 7.90829
3 *2:Y *1:2 6.77449
4 *1:2 *4:A 2.58673
5 *2:Y *1:3 3.54978
6 *1:3 *5:A1 5.51259
7 *2:Y *1:4 8.42771
8 *1:4 *6:A 5.09374
9 *1:3 *1:5 4.41131
10 *1:5 *7:A 4.46341
11 *1:3 *1:6 3.34575
12 *1:6 *8:A 4.31957
13 *1:2 *1:7 7.59916
14 *1:7 *9:A 7.16505
*END
