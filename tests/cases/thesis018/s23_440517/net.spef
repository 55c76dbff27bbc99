*SPEF "ieee 1481-1999"
*DESIGN "case_s23_440517"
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

*D_NET *1 0.0713814
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__nand2_1
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*I *11:A I *D sky130_fd_sc_hd__inv_1
*I *12:A I *D sky130_fd_sc_hd__inv_2
*I *13:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__inv_8
*I *15:B I *D sky130_fd_sc_hd__nand2_1
*I *16:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *17:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *18:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A I *D sky130_fd_sc_hd__inv_2
*I *20:A I *D sky130_fd_sc_hd__inv_2
*I *21:A I *D sky130_fd_sc_hd__inv_2
*I *22:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *23:A I *D sky130_fd_sc_hd__inv_1
*I *24:A I *D sky130_fd_sc_hd__inv_4
*I *25:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.00498178
2 *1:1 0.00300683
3 *3:B 0.000468817
4 *1:2 0.00243458
5 *4:B1 0.000572213
6 *1:3 0.00230766
7 *5:A 0.00110955
8 *1:4 0.0022078
9 *6:A 0.000896653
10 *1:5 0.00247031
11 *7:A 0.001161
12 *1:6 0.00291128
13 *8:B1 0.000734433
14 *1:7 0.00198589
15 *9:A 0.000460577
16 *1:8 0.00242412
17 *10:B 0.000688474
18 *1:9 0.00313852
19 *11:A 0.000990812
20 *1:10 0.00221932
21 *12:A 0.000477787
22 *1:11 0.00101651
23 *13:A1 0.000452321
24 *1:12 0.00159902
25 *14:A 0.000598156
26 *1:13 0.00255514
27 *15:B 0.00110229
28 *1:14 0.00245903
29 *16:A1 0.000522153
30 *1:15 0.0017407
31 *17:B1 0.000863881
32 *1:16 0.00181502
33 *18:A1 0.000582487
34 *1:17 0.00176457
35 *19:A 0.000862682
36 *1:18 0.00134694
37 *20:A 0.000630156
38 *1:19 0.00100831
39 *21:A 0.000494945
40 *1:20 0.00183845
41 *22:A1 0.00121638
42 *1:21 0.00243102
43 *23:A 0.00105341
44 *1:22 0.00231338
45 *24:A 0.000578023
46 *1:23 0.00187846
47 *25:A 0.00100955
*RES
1 *2:Y *1:1 1.64477
2 *1:1 *3:B 0.808216
3 *1:1 *1:2 1.10724
4 *1:2 *4:B1 0.986466
5 *2:Y *1:3 0.871989
6 *1:3 *5:A 1.9128
7 *2:Y *1:4 1.5603
8 *1:4 *6:A 1.54578
9 *1:4 *1:5 0.700047
10 *1:5 *7:A 2.0015
11 *1:3 *1:6 1.1935
12 *1:6 *8:B1 1.26613
13 *1:5 *1:7 1.55714
14 *1:7 *9:A 0.794011
15 *2:Y *1:8 0.874875
16 *1:8 *10:B 1.18689
17 *1:6 *1:9 1.00446
18 *1:9 *11:A 1.70811
19 *1:8 *1:10 2.1173
20 *1:10 *12:A 0.823681
21 *1:9 *1:11 0.972635
22 *1:11 *13:A1 0.779778
23 *1:9 *1:12 1.72544
24 *1:12 *14:A 1.03119
25 *1:1 *1:13 1.62341
26 *1:13 *15:B 1.90029
27 *1:2 *1:14 2.10339
28 *1:14 *16:A1 0.900165
29 *2:Y *1:15 1.51159
30 *1:15 *17:B1 1.48929
31 *2:Y *1:16 2.12482
32 *1:16 *18:A1 1.00418
33 *1:6 *1:17 1.5548
34 *1:17 *19:A 1.48722
35 *1:14 *1:18 1.2357
36 *1:18 *20:A 1.08636
37 *1:10 *1:19 0.885018
38 *1:19 *21:A 0.853261
39 *1:7 *1:20 1.07242
40 *1:20 *22:A1 2.09698
41 *1:13 *1:21 0.88123
42 *1:21 *23:A 1.81602
43 *1:21 *1:22 1.49371
44 *1:22 *24:A 0.996483
45 *1:22 *1:23 1.49796
46 *1:23 *25:A 1.74042
*END
