*SPEF "ieee 1481-1999"
*DESIGN "case_s20_2207033_heavy_fast"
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
*19 sink17
*20 sink18
*21 sink19
*22 sink20

*PORTS
in I

*D_NET *1 0.455923
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*I *11:A I *D sky130_fd_sc_hd__inv_1
*I *12:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__inv_1
*I *14:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *16:B I *D sky130_fd_sc_hd__nand2_1
*I *17:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *18:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A I *D sky130_fd_sc_hd__inv_2
*I *20:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *21:A I *D sky130_fd_sc_hd__inv_1
*I *22:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.035885
2 *1:1 0.0124511
3 *3:A 0.00356748
4 *1:2 0.0298289
5 *4:A2 0.0032557
6 *1:3 0.0235699
7 *5:B1 0.00787878
8 *1:4 0.0205985
9 *6:A2 0.00481659
10 *1:5 0.011601
11 *7:A 0.00749057
12 *1:6 0.0163912
13 *8:A 0.00545449
14 *1:7 0.0150492
15 *9:A2 0.00826945
16 *1:8 0.0181259
17 *10:B 0.0026138
18 *1:9 0.0174335
19 *11:A 0.00546153
20 *1:10 0.0195773
21 *12:A1 0.00686663
22 *1:11 0.00884399
23 *13:A 0.00384171
24 *1:12 0.0150106
25 *14:B1 0.00799261
26 *1:13 0.0127051
27 *15:A2 0.00562106
28 *1:14 0.0223638
29 *16:B 0.00662905
30 *1:15 0.00782127
31 *17:A2 0.00497519
32 *1:16 0.0108444
33 *18:A2 0.00398461
34 *1:17 0.0129649
35 *19:A 0.00406516
36 *1:18 0.0160718
37 *20:B1 0.00232896
38 *1:19 0.0110512
39 *21:A 0.00803609
40 *1:20 0.00877666
41 *22:A 0.0058086
*RES
1 *2:Y *1:1 8.0532
2 *1:1 *3:A 6.15016
3 *2:Y *1:2 15.5175
4 *1:2 *4:A2 5.61267
5 *2:Y *1:3 11.708
6 *1:3 *5:B1 13.5826
7 *2:Y *1:4 14.3726
8 *1:4 *6:A2 8.30356
9 *1:2 *1:5 7.08624
10 *1:5 *7:A 12.9134
11 *1:4 *1:6 4.21094
12 *1:6 *8:A 9.40326
13 *1:2 *1:7 11.688
14 *1:7 *9:A2 14.2561
15 *1:6 *1:8 14.6434
16 *1:8 *10:B 4.50606
17 *1:1 *1:9 7.26167
18 *1:9 *11:A 9.4154
19 *1:2 *1:10 6.61253
20 *1:10 *12:A1 11.8377
21 *1:4 *1:11 8.62368
22 *1:11 *13:A 6.62292
23 *1:8 *1:12 12.0987
24 *1:12 *14:B1 13.7789
25 *2:Y *1:13 12.2126
26 *1:13 *15:A2 9.69043
27 *1:10 *1:14 15.3
28 *1:14 *16:B 11.4281
29 *1:2 *1:15 4.9065
30 *1:15 *17:A2 8.57697
31 *1:14 *1:16 11.8259
32 *1:16 *18:A2 6.86927
33 *1:3 *1:17 15.3426
34 *1:17 *19:A 7.00814
35 *1:9 *1:18 13.3773
36 *1:18 *20:B1 4.015
37 *1:18 *1:19 5.19792
38 *1:19 *21:A 13.8538
39 *1:18 *1:20 5.11679
40 *1:20 *22:A 10.0137
*END
