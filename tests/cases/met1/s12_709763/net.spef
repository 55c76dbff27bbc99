*SPEF "ieee 1481-1999"
*DESIGN "case_s12_709763"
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
*13 sink11
*14 sink12

*PORTS
in I

*D_NET *1 0.0456928
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:A I *D sky130_fd_sc_hd__nand2_1
*I *11:A I *D sky130_fd_sc_hd__inv_8
*I *12:B I *D sky130_fd_sc_hd__nand2_1
*I *13:A I *D sky130_fd_sc_hd__nand2_1
*I *14:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00416593
2 *1:1 0.00234709
3 *3:B 0.00053442
4 *1:2 0.00182902
5 *4:A1 0.0013947
6 *1:3 0.00367493
7 *5:B1 0.000966723
8 *1:4 0.00202121
9 *6:A 0.000918266
10 *1:5 0.00538819
11 *7:A 0.000571703
12 *1:6 0.00237799
13 *8:A 0.00129458
14 *1:7 0.00171308
15 *9:A 0.00126114
16 *1:8 0.0027159
17 *10:A 0.000490355
18 *1:9 0.00236727
19 *11:A 0.00116917
20 *1:10 0.00216931
21 *12:B 0.000790016
22 *1:11 0.00193486
23 *13:A 0.00108408
24 *1:12 0.00178004
25 *14:A 0.000732855
*RES
1 *2:Y *1:1 29.0448
2 *1:1 *3:B 11.2614
3 *1:1 *1:2 9.15195
4 *1:2 *4:A1 29.3893
5 *2:Y *1:3 17.4896
6 *1:3 *5:B1 20.3709
7 *2:Y *1:4 23.2413
8 *1:4 *6:A 19.3498
9 *2:Y *1:5 18.0093
10 *1:5 *7:A 12.047
11 *1:5 *1:6 22.8298
12 *1:6 *8:A 27.2795
13 *1:5 *1:7 9.52332
14 *1:7 *9:A 26.5749
15 *1:3 *1:8 21.6503
16 *1:8 *10:A 10.3328
17 *1:8 *1:9 25.2467
18 *1:9 *11:A 24.6368
19 *1:5 *1:10 29.0646
20 *1:10 *12:B 16.6473
21 *1:3 *1:11 17.9278
22 *1:11 *13:A 22.8439
23 *1:5 *1:12 22.0665
24 *1:12 *14:A 15.4428
*END
