*SPEF "ieee 1481-1999"
*DESIGN "case_s23_979009"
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

*D_NET *1 0.0201506
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_4
*I *11:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__inv_4
*I *14:A I *D sky130_fd_sc_hd__nand2_1
*I *15:A I *D sky130_fd_sc_hd__inv_8
*I *16:A I *D sky130_fd_sc_hd__inv_8
*I *17:A I *D sky130_fd_sc_hd__inv_4
*I *18:A I *D sky130_fd_sc_hd__inv_4
*I *19:B I *D sky130_fd_sc_hd__nand2_1
*I *20:A I *D sky130_fd_sc_hd__inv_8
*I *21:A I *D sky130_fd_sc_hd__inv_2
*I *22:A I *D sky130_fd_sc_hd__nand2_1
*I *23:B I *D sky130_fd_sc_hd__nand2_1
*I *24:A I *D sky130_fd_sc_hd__inv_8
*I *25:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.000572746
2 *1:1 0.00108615
3 *3:A1 0.000252727
4 *1:2 0.00130416
5 *4:A 0.000165654
6 *1:3 0.000659765
7 *5:B 0.000120139
8 *1:4 0.000805341
9 *6:B1 0.000229447
10 *1:5 0.000919091
11 *7:A 0.000114829
12 *1:6 0.000861435
13 *8:A 0.000203168
14 *1:7 0.000607038
15 *9:A1 0.00013502
16 *1:8 0.000885337
17 *10:A 0.000236987
18 *1:9 0.00072802
19 *11:A1 0.000175829
20 *1:10 0.000371574
21 *12:B1 0.0001121
22 *1:11 0.000834473
23 *13:A 0.000236947
24 *1:12 0.000440405
25 *14:A 0.000212432
26 *1:13 0.000447041
27 *15:A 0.000241527
28 *1:14 0.000529814
29 *16:A 0.000247276
30 *1:15 0.000538648
31 *17:A 0.000147757
32 *1:16 0.0005102
33 *18:A 0.000279964
34 *1:17 0.000538771
35 *19:B 0.000301383
36 *1:18 0.000512223
37 *20:A 0.00024752
38 *1:19 0.000486204
39 *21:A 0.00028898
40 *1:20 0.000313215
41 *22:A 0.000150043
42 *1:21 0.000570596
43 *23:B 0.000279666
44 *1:22 0.000355649
45 *24:A 0.000227512
46 *1:23 0.000440859
47 *25:A1 0.000224905
*RES
1 *2:Y *1:1 3.55593
2 *1:1 *3:A1 5.3255
3 *2:Y *1:2 3.66149
4 *1:2 *4:A 3.49068
5 *1:2 *1:3 5.11308
6 *1:3 *5:B 2.53159
7 *1:1 *1:4 6.18162
8 *1:4 *6:B1 4.83495
9 *1:3 *1:5 6.25797
10 *1:5 *7:A 2.41969
11 *1:5 *1:6 4.55903
12 *1:6 *8:A 4.28119
13 *1:1 *1:7 4.38599
14 *1:7 *9:A1 2.84515
15 *1:6 *1:8 4.50816
16 *1:8 *10:A 4.99381
17 *1:2 *1:9 6.05798
18 *1:9 *11:A1 3.7051
19 *1:8 *1:10 5.46767
20 *1:10 *12:B1 2.36218
21 *1:7 *1:11 5.56044
22 *1:11 *13:A 4.99297
23 *1:6 *1:12 4.80388
24 *1:12 *14:A 4.4764
25 *1:11 *1:13 4.33061
26 *1:13 *15:A 5.08949
27 *1:4 *1:14 5.95368
28 *1:14 *16:A 5.21063
29 *1:8 *1:15 3.68628
30 *1:15 *17:A 3.11355
31 *2:Y *1:16 4.85155
32 *1:16 *18:A 5.89943
33 *1:2 *1:17 5.00227
34 *1:17 *19:B 6.35077
35 *1:9 *1:18 5.57785
36 *1:18 *20:A 5.21577
37 *1:2 *1:19 4.15593
38 *1:19 *21:A 6.08943
39 *1:1 *1:20 3.43837
40 *1:20 *22:A 3.16173
41 *1:5 *1:21 6.13051
42 *1:21 *23:B 5.89316
43 *1:11 *1:22 2.70011
44 *1:22 *24:A 4.79416
45 *1:15 *1:23 4.55061
46 *1:23 *25:A1 4.73923
*END
