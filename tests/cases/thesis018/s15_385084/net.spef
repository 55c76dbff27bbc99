*SPEF "ieee 1481-1999"
*DESIGN "case_s15_385084"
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
*15 sink13
*16 sink14
*17 sink15

*PORTS
in I

*D_NET *1 0.00534169
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_2
*I *9:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_2
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:A I *D sky130_fd_sc_hd__nand2_1
*I *13:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__nand2_1
*I *15:A I *D sky130_fd_sc_hd__inv_2
*I *16:A I *D sky130_fd_sc_hd__inv_2
*I *17:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.000299516
2 *1:1 0.000570361
3 *3:A 0.000104212
4 *1:2 0.00021189
5 *4:A 9.54368e-05
6 *1:3 0.000336282
7 *5:A2 7.01536e-05
8 *1:4 0.000189125
9 *6:A 8.62561e-05
10 *1:5 0.000282925
11 *7:A1 8.03745e-05
12 *1:6 0.000431979
13 *8:A 7.49109e-05
14 *1:7 0.000182387
15 *9:B1 9.46425e-05
16 *1:8 0.000147464
17 *10:A 6.87882e-05
18 *1:9 0.000220414
19 *11:A 0.0001098
20 *1:10 0.000150562
21 *12:A 7.77054e-05
22 *1:11 0.000224851
23 *13:B1 7.93815e-05
24 *1:12 0.000244814
25 *14:A 6.99901e-05
26 *1:13 0.000175416
27 *15:A 8.4183e-05
28 *1:14 0.00018959
29 *16:A 0.000101459
30 *1:15 0.000196169
31 *17:A 9.06498e-05
*RES
1 *2:Y *1:1 0.145384
2 *1:1 *3:A 0.179657
3 *2:Y *1:2 0.200759
4 *1:2 *4:A 0.164528
5 *2:Y *1:3 0.170207
6 *1:3 *5:A2 0.120941
7 *1:1 *1:4 0.177341
8 *1:4 *6:A 0.148701
9 *1:1 *1:5 0.19792
10 *1:5 *7:A1 0.138562
11 *1:1 *1:6 0.14734
12 *1:6 *8:A 0.129143
13 *1:5 *1:7 0.151267
14 *1:7 *9:B1 0.163159
15 *1:1 *1:8 0.135633
16 *1:8 *10:A 0.118587
17 *1:6 *1:9 0.190692
18 *1:9 *11:A 0.18929
19 *1:6 *1:10 0.125602
20 *1:10 *12:A 0.13396
21 *1:3 *1:11 0.131304
22 *1:11 *13:B1 0.13685
23 *1:11 *1:12 0.119477
24 *1:12 *14:A 0.120659
25 *1:3 *1:13 0.15728
26 *1:13 *15:A 0.145127
27 *1:6 *1:14 0.151933
28 *1:14 *16:A 0.17491
29 *1:12 *1:15 0.18191
30 *1:15 *17:A 0.156276
*END
