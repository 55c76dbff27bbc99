*SPEF "ieee 1481-1999"
*DESIGN "case_s23_963171"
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
*23 sink21
*24 sink22
*25 sink23

*PORTS
in I

*D_NET *1 0.0637797
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*I *11:A I *D sky130_fd_sc_hd__inv_1
*I *12:A I *D sky130_fd_sc_hd__inv_1
*I *13:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *16:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *18:B I *D sky130_fd_sc_hd__nand2_1
*I *19:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *20:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *21:A I *D sky130_fd_sc_hd__nand2_1
*I *22:A I *D sky130_fd_sc_hd__inv_8
*I *23:B I *D sky130_fd_sc_hd__nand2_1
*I *24:A I *D sky130_fd_sc_hd__inv_2
*I *25:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00245143
2 *1:1 0.00302314
3 *3:A 0.000588853
4 *1:2 0.00178502
5 *4:A 0.000523481
6 *1:3 0.00239126
7 *5:A 0.000989946
8 *1:4 0.00225313
9 *6:B1 0.000681576
10 *1:5 0.00335677
11 *7:A 0.000911391
12 *1:6 0.00250801
13 *8:A 0.000924477
14 *1:7 0.00325169
15 *9:A2 0.000508726
16 *1:8 0.00196311
17 *10:B 0.000310571
18 *1:9 0.00208893
19 *11:A 0.000521046
20 *1:10 0.00136664
21 *12:A 0.00103869
22 *1:11 0.00145767
23 *13:A2 0.000737874
24 *1:12 0.0010634
25 *14:A1 0.000648134
26 *1:13 0.00141683
27 *15:A2 0.000869926
28 *1:14 0.00268248
29 *16:A1 0.000633818
30 *1:15 0.00146293
31 *17:A2 0.000819369
32 *1:16 0.00129036
33 *18:B 0.000521876
34 *1:17 0.00134383
35 *19:A1 0.000435317
36 *1:18 0.00232926
37 *20:A2 0.00103321
38 *1:19 0.00128313
39 *21:A 0.000908355
40 *1:20 0.00199433
41 *22:A 0.00105174
42 *1:21 0.00124264
43 *23:B 0.000529669
44 *1:22 0.00139844
45 *24:A 0.000560756
46 *1:23 0.00163769
47 *25:A 0.000988801
*RES
1 *2:Y *1:1 14.9826
2 *1:1 *3:A 12.4084
3 *1:1 *1:2 13.3299
4 *1:2 *4:A 11.0309
5 *1:1 *1:3 16.0724
6 *1:3 *5:A 20.8603
7 *1:2 *1:4 13.2534
8 *1:4 *6:B1 14.3622
9 *2:Y *1:5 20.373
10 *1:5 *7:A 19.2049
11 *2:Y *1:6 16.3013
12 *1:6 *8:A 19.4807
13 *1:3 *1:7 13.4563
14 *1:7 *9:A2 10.7199
15 *1:5 *1:8 7.38205
16 *1:8 *10:B 6.54438
17 *1:6 *1:9 17.0672
18 *1:9 *11:A 10.9795
19 *1:1 *1:10 6.91065
20 *1:10 *12:A 21.8874
21 *1:7 *1:11 15.1677
22 *1:11 *13:A2 15.5486
23 *1:5 *1:12 8.75057
24 *1:12 *14:A1 13.6576
25 *1:7 *1:13 11.5244
26 *1:13 *15:A2 18.3312
27 *1:9 *1:14 15.9714
28 *1:14 *16:A1 13.3559
29 *1:14 *1:15 13.5611
30 *1:15 *17:A2 17.2658
31 *1:8 *1:16 16.1935
32 *1:16 *18:B 10.997
33 *1:8 *1:17 11.247
34 *1:17 *19:A1 9.17306
35 *1:14 *1:18 13.6371
36 *1:18 *20:A2 21.772
37 *1:17 *1:19 7.89727
38 *1:19 *21:A 19.141
39 *1:4 *1:20 19.8625
40 *1:20 *22:A 22.1624
41 *1:5 *1:21 15.0237
42 *1:21 *23:B 11.1613
43 *1:7 *1:22 17.6517
44 *1:22 *24:A 11.8163
45 *1:18 *1:23 13.6734
46 *1:23 *25:A 20.8361
*END
