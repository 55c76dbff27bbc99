*SPEF "ieee 1481-1999"
*DESIGN "case_s16_804791"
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
*18 sink16

*PORTS
in I

*D_NET *1 0.0381195
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_8
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*I *11:A I *D sky130_fd_sc_hd__inv_8
*I *12:A I *D sky130_fd_sc_hd__inv_1
*I *13:B I *D sky130_fd_sc_hd__nand2_1
*I *14:A I *D sky130_fd_sc_hd__inv_8
*I *15:A I *D sky130_fd_sc_hd__inv_4
*I *16:A I *D sky130_fd_sc_hd__inv_8
*I *17:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *18:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0035627
2 *1:1 0.00239433
3 *3:A 0.000454138
4 *1:2 0.00164733
5 *4:A 0.000407685
6 *1:3 0.00322808
7 *5:A 0.000620108
8 *1:4 0.00211558
9 *6:A 0.000841647
10 *1:5 0.00122514
11 *7:A 0.000810756
12 *1:6 0.00125004
13 *8:A 0.000444104
14 *1:7 0.00138673
15 *9:A 0.000827078
16 *1:8 0.00105659
17 *10:B 0.000378061
18 *1:9 0.00125247
19 *11:A 0.000574118
20 *1:10 0.00156142
21 *12:A 0.000541293
22 *1:11 0.00139471
23 *13:B 0.000664078
24 *1:12 0.001161
25 *14:A 0.000619109
26 *1:13 0.0011783
27 *15:A 0.00053447
28 *1:14 0.00106623
29 *16:A 0.000747811
30 *1:15 0.00216352
31 *17:B1 0.000838334
32 *1:16 0.000919412
33 *18:B1 0.000253168
*RES
1 *2:Y *1:1 15.5798
2 *1:1 *3:A 9.56966
3 *2:Y *1:2 17.39
4 *1:2 *4:A 8.59079
5 *2:Y *1:3 13.6295
6 *1:3 *5:A 13.067
7 *1:3 *1:4 12.5501
8 *1:4 *6:A 17.7353
9 *1:2 *1:5 8.73199
10 *1:5 *7:A 17.0844
11 *1:3 *1:6 16.9829
12 *1:6 *8:A 9.35822
13 *1:3 *1:7 11.7931
14 *1:7 *9:A 17.4283
15 *2:Y *1:8 6.36854
16 *1:8 *10:B 7.96656
17 *1:4 *1:9 14.2944
18 *1:9 *11:A 12.0979
19 *1:8 *1:10 7.92944
20 *1:10 *12:A 11.4062
21 *2:Y *1:11 15.3961
22 *1:11 *13:B 13.9935
23 *1:1 *1:12 11.4189
24 *1:12 *14:A 13.0459
25 *1:10 *1:13 13.5668
26 *1:13 *15:A 11.2624
27 *2:Y *1:14 6.70979
28 *1:14 *16:A 15.758
29 *1:1 *1:15 13.8853
30 *1:15 *17:B1 17.6655
31 *1:15 *1:16 14.0392
32 *1:16 *18:B1 5.33479
*END
