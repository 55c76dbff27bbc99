*SPEF "ieee 1481-1999"
*DESIGN "case_s12_701844"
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

*D_NET *1 0.0967209
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:A I *D sky130_fd_sc_hd__inv_1
*I *11:B I *D sky130_fd_sc_hd__nand2_1
*I *12:B I *D sky130_fd_sc_hd__nand2_1
*I *13:A I *D sky130_fd_sc_hd__inv_4
*I *14:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.00800176
2 *1:1 0.0132108
3 *3:A 0.00194097
4 *1:2 0.00677712
5 *4:A 0.00120028
6 *1:3 0.00623719
7 *5:A2 0.00263574
8 *1:4 0.00401772
9 *6:A 0.00145832
10 *1:5 0.00650869
11 *7:A 0.00130258
12 *1:6 0.00534416
13 *8:B1 0.0028138
14 *1:7 0.00377888
15 *9:A 0.000950788
16 *1:8 0.00567343
17 *10:A 0.00158689
18 *1:9 0.00319446
19 *11:B 0.00127641
20 *1:10 0.00287237
21 *12:B 0.00188586
22 *1:11 0.0058123
23 *13:A 0.00274389
24 *1:12 0.0041639
25 *14:A 0.0013326
*RES
1 *2:Y *1:1 53.8463
2 *1:1 *3:A 40.9003
3 *1:1 *1:2 30.2331
4 *1:2 *4:A 25.2925
5 *1:2 *1:3 21.9583
6 *1:3 *5:A2 55.5407
7 *1:3 *1:4 53.9319
8 *1:4 *6:A 30.7299
9 *2:Y *1:5 50.1098
10 *1:5 *7:A 27.4482
11 *1:1 *1:6 53.3201
12 *1:6 *8:B1 59.2927
13 *1:5 *1:7 59.5939
14 *1:7 *9:A 20.0351
15 *1:2 *1:8 65.3244
16 *1:8 *10:A 33.4392
17 *1:1 *1:9 40.4175
18 *1:9 *11:B 26.8966
19 *1:8 *1:10 20.7878
20 *1:10 *12:B 39.7391
21 *2:Y *1:11 64.658
22 *1:11 *13:A 57.8195
23 *1:1 *1:12 59.6615
24 *1:12 *14:A 28.0806
*END
