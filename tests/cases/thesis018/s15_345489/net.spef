*SPEF "ieee 1481-1999"
*DESIGN "case_s15_345489"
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

*D_NET *1 0.0596493
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_8
*I *9:A I *D sky130_fd_sc_hd__inv_4
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:A I *D sky130_fd_sc_hd__inv_2
*I *12:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:B I *D sky130_fd_sc_hd__nand2_1
*I *14:A I *D sky130_fd_sc_hd__inv_8
*I *15:A I *D sky130_fd_sc_hd__inv_4
*I *16:A I *D sky130_fd_sc_hd__inv_8
*I *17:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00343884
2 *1:1 0.00427664
3 *3:A2 0.000923443
4 *1:2 0.00565225
5 *4:A 0.00117685
6 *1:3 0.00314969
7 *5:B 0.00116285
8 *1:4 0.00171775
9 *6:A 0.000925173
10 *1:5 0.00150175
11 *7:B1 0.000706939
12 *1:6 0.00280263
13 *8:A 0.000732493
14 *1:7 0.00551098
15 *9:A 0.00128311
16 *1:8 0.00328623
17 *10:A 0.000957947
18 *1:9 0.00178614
19 *11:A 0.000593192
20 *1:10 0.0030417
21 *12:A1 0.000889443
22 *1:11 0.00167892
23 *13:B 0.00104704
24 *1:12 0.00204631
25 *14:A 0.00100201
26 *1:13 0.00195169
27 *15:A 0.000915899
28 *1:14 0.00208095
29 *16:A 0.000647996
30 *1:15 0.0017618
31 *17:B 0.00100069
*RES
1 *2:Y *1:1 1.31211
2 *1:1 *3:A2 1.59197
3 *1:1 *1:2 2.40979
4 *1:2 *4:A 2.02882
5 *1:1 *1:3 2.05885
6 *1:3 *5:B 2.0047
7 *1:3 *1:4 1.36636
8 *1:4 *6:A 1.59495
9 *1:2 *1:5 1.37021
10 *1:5 *7:B1 1.21873
11 *1:2 *1:6 2.02531
12 *1:6 *8:A 1.26278
13 *2:Y *1:7 2.83062
14 *1:7 *9:A 2.21201
15 *1:6 *1:8 1.54349
16 *1:8 *10:A 1.65145
17 *1:7 *1:9 2.05657
18 *1:9 *11:A 1.02263
19 *1:2 *1:10 1.91006
20 *1:10 *12:A1 1.53335
21 *1:7 *1:11 1.08933
22 *1:11 *13:B 1.80504
23 *1:10 *1:12 1.80033
24 *1:12 *14:A 1.72741
25 *2:Y *1:13 1.78565
26 *1:13 *15:A 1.57896
27 *1:8 *1:14 2.47034
28 *1:14 *16:A 1.11711
29 *1:7 *1:15 1.31212
30 *1:15 *17:B 1.72514
*END
