*SPEF "ieee 1481-1999"
*DESIGN "case_s10_2362286_heavy_slow"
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

*D_NET *1 0.0899696
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00319972
2 *1:1 0.00617898
3 *3:A2 0.00123907
4 *1:2 0.012141
5 *4:A2 0.00223945
6 *1:3 0.00752573
7 *5:A2 0.00260685
8 *1:4 0.00510995
9 *6:B 0.0029182
10 *1:5 0.00669068
11 *7:A 0.00300983
12 *1:6 0.00404568
13 *8:A2 0.003004
14 *1:7 0.00474829
15 *9:B 0.00127086
16 *1:8 0.00497955
17 *10:A 0.00339718
18 *1:9 0.00507511
19 *11:B1 0.00211152
20 *1:10 0.0053948
21 *12:B 0.00308316
*RES
1 *2:Y *1:1 2.94188
2 *1:1 *3:A2 2.1361
3 *2:Y *1:2 2.57427
4 *1:2 *4:A2 3.8607
5 *1:2 *1:3 3.39152
6 *1:3 *5:A2 4.49408
7 *1:1 *1:4 3.77847
8 *1:4 *6:B 5.03083
9 *1:3 *1:5 2.36045
10 *1:5 *7:A 5.18879
11 *1:1 *1:6 1.79579
12 *1:6 *8:A2 5.17875
13 *1:2 *1:7 5.99491
14 *1:7 *9:B 2.1909
15 *1:3 *1:8 2.72793
16 *1:8 *10:A 5.85656
17 *1:2 *1:9 5.10907
18 *1:9 *11:B1 3.64016
19 *1:5 *1:10 3.98515
20 *1:10 *12:B 5.31522
*END
