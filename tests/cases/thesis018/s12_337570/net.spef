*SPEF "ieee 1481-1999"
*DESIGN "case_s12_337570"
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

*D_NET *1 0.266163
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_8
*I *10:A I *D sky130_fd_sc_hd__inv_1
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__inv_8
*I *14:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0080844
2 *1:1 0.0223289
3 *3:A 0.00812388
4 *1:2 0.00569931
5 *4:A1 0.00346552
6 *1:3 0.0342204
7 *5:A 0.00608901
8 *1:4 0.00566349
9 *6:A 0.00239606
10 *1:5 0.0358064
11 *7:A 0.00538608
12 *1:6 0.0168444
13 *8:A2 0.00465379
14 *1:7 0.0136401
15 *9:A 0.00546651
16 *1:8 0.00963614
17 *10:A 0.00435571
18 *1:9 0.00897371
19 *11:A 0.00594351
20 *1:10 0.014293
21 *12:A2 0.00602077
22 *1:11 0.0115924
23 *13:A 0.00480412
24 *1:12 0.0145328
25 *14:B1 0.00814303
*RES
1 *2:Y *1:1 13.9371
2 *1:1 *3:A 14.0052
3 *1:1 *1:2 3.85093
4 *1:2 *4:A1 5.97438
5 *1:1 *1:3 6.70064
6 *1:3 *5:A 10.4971
7 *1:3 *1:4 5.63289
8 *1:4 *6:A 4.13068
9 *1:3 *1:5 12.7994
10 *1:5 *7:A 9.28532
11 *1:5 *1:6 9.31324
12 *1:6 *8:A2 8.02289
13 *1:5 *1:7 14.0908
14 *1:7 *9:A 9.42398
15 *1:3 *1:8 9.10321
16 *1:8 *10:A 7.50902
17 *1:5 *1:9 5.2239
18 *1:9 *11:A 10.2463
19 *1:3 *1:10 14.2609
20 *1:10 *12:A2 10.3795
21 *1:6 *1:11 11.7027
22 *1:11 *13:A 8.28205
23 *1:5 *1:12 11.0157
24 *1:12 *14:B1 14.0382
*END
