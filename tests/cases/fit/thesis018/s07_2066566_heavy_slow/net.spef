*SPEF "ieee 1481-1999"
*DESIGN "case_s07_2066566_heavy_slow"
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

*D_NET *1 0.0720616
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0080978
2 *1:1 0.00621609
3 *3:A 0.00359107
4 *1:2 0.0134687
5 *4:A 0.00385605
6 *1:3 0.00358106
7 *5:A1 0.00150675
8 *1:4 0.00380629
9 *6:B 0.0023992
10 *1:5 0.00739393
11 *7:B 0.00138001
12 *1:6 0.00591476
13 *8:A2 0.00323281
14 *1:7 0.0045461
15 *9:A1 0.00307096
*RES
1 *2:Y *1:1 4.5254
2 *1:1 *3:A 6.19082
3 *2:Y *1:2 5.8588
4 *1:2 *4:A 6.64764
5 *2:Y *1:3 3.576
6 *1:3 *5:A1 2.59757
7 *1:2 *1:4 2.42575
8 *1:4 *6:B 4.1361
9 *1:2 *1:5 5.74414
10 *1:5 *7:B 2.37907
11 *1:5 *1:6 4.62355
12 *1:6 *8:A2 5.57319
13 *1:2 *1:7 2.54308
14 *1:7 *9:A1 5.29417
*END
