*SPEF "ieee 1481-1999"
*DESIGN "case_s12_305894"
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

*D_NET *1 0.35138
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__inv_8
*I *14:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.0093065
2 *1:1 0.0403402
3 *3:B 0.0118724
4 *1:2 0.0379738
5 *4:A 0.0101951
6 *1:3 0.0345501
7 *5:A 0.00399286
8 *1:4 0.0141458
9 *6:A 0.0108464
10 *1:5 0.0189528
11 *7:A 0.00683275
12 *1:6 0.0175706
13 *8:B 0.0110864
14 *1:7 0.0217721
15 *9:B 0.00512528
16 *1:8 0.0105701
17 *10:A1 0.00327968
18 *1:9 0.0131318
19 *11:B1 0.00457575
20 *1:10 0.0181752
21 *12:B1 0.00837352
22 *1:11 0.014686
23 *13:A 0.00862378
24 *1:12 0.0098912
25 *14:A 0.00551023
*RES
1 *2:Y *1:1 16.0439
2 *1:1 *3:B 20.4674
3 *1:1 *1:2 15.6277
4 *1:2 *4:A 17.5758
5 *1:1 *1:3 17.4055
6 *1:3 *5:A 6.88349
7 *1:2 *1:4 5.68799
8 *1:4 *6:A 18.6987
9 *1:2 *1:5 10.4435
10 *1:5 *7:A 11.7793
11 *1:3 *1:6 11.1785
12 *1:6 *8:B 19.1124
13 *1:2 *1:7 16.1299
14 *1:7 *9:B 8.83572
15 *1:7 *1:8 12.5683
16 *1:8 *10:A1 5.654
17 *1:3 *1:9 14.7502
18 *1:9 *11:B1 7.88836
19 *1:3 *1:10 9.345
20 *1:10 *12:B1 14.4355
21 *1:5 *1:11 10.451
22 *1:11 *13:A 14.867
23 *1:10 *1:12 7.55257
24 *1:12 *14:A 9.49936
*END
