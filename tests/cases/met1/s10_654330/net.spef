*SPEF "ieee 1481-1999"
*DESIGN "case_s10_654330"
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
*10 sink8
*11 sink9
*12 sink10

*PORTS
in I

*D_NET *1 0.010887
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__inv_1
*I *11:B I *D sky130_fd_sc_hd__nand2_1
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00133684
2 *1:1 0.00118744
3 *3:A 0.000241344
4 *1:2 0.000659018
5 *4:A 0.000392838
6 *1:3 0.000571788
7 *5:A 0.000158888
8 *1:4 0.000644905
9 *6:B 0.000159399
10 *1:5 0.00125559
11 *7:B 0.000287397
12 *1:6 0.000590398
13 *8:A1 0.000301668
14 *1:7 0.000736077
15 *9:A 0.00016871
16 *1:8 0.000461193
17 *10:A 0.00016223
18 *1:9 0.000628326
19 *11:B 0.000185957
20 *1:10 0.000510488
21 *12:B1 0.000246461
*RES
1 *2:Y *1:1 5.57295
2 *1:1 *3:A 5.08564
3 *1:1 *1:2 5.60898
4 *1:2 *4:A 8.27792
5 *2:Y *1:3 8.70067
6 *1:3 *5:A 3.34812
7 *2:Y *1:4 4.57479
8 *1:4 *6:B 3.35888
9 *1:1 *1:5 8.7542
10 *1:5 *7:B 6.05607
11 *1:5 *1:6 6.08414
12 *1:6 *8:A1 6.35679
13 *1:4 *1:7 5.65584
14 *1:7 *9:A 3.55508
15 *1:7 *1:8 6.29978
16 *1:8 *10:A 3.41852
17 *2:Y *1:9 9.32167
18 *1:9 *11:B 3.9185
19 *1:5 *1:10 5.56361
20 *1:10 *12:B1 5.19346
*END
