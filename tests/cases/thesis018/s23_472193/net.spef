*SPEF "ieee 1481-1999"
*DESIGN "case_s23_472193"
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

*D_NET *1 0.0392224
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_2
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:A I *D sky130_fd_sc_hd__inv_1
*I *11:A I *D sky130_fd_sc_hd__inv_8
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__inv_1
*I *15:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *16:A I *D sky130_fd_sc_hd__inv_2
*I *17:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *18:A I *D sky130_fd_sc_hd__inv_1
*I *19:A I *D sky130_fd_sc_hd__inv_1
*I *20:A I *D sky130_fd_sc_hd__inv_2
*I *21:A I *D sky130_fd_sc_hd__inv_8
*I *22:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *23:A I *D sky130_fd_sc_hd__inv_4
*I *24:B I *D sky130_fd_sc_hd__nand2_1
*I *25:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00143994
2 *1:1 0.0014041
3 *3:A 0.000518332
4 *1:2 0.00284808
5 *4:A 0.000260954
6 *1:3 0.000911544
7 *5:A 0.000487615
8 *1:4 0.000718069
9 *6:B1 0.000225238
10 *1:5 0.00293099
11 *7:B1 0.000243721
12 *1:6 0.000959017
13 *8:A 0.000308218
14 *1:7 0.000724655
15 *9:A 0.000279105
16 *1:8 0.00177481
17 *10:A 0.000385772
18 *1:9 0.00206777
19 *11:A 0.000438806
20 *1:10 0.00214203
21 *12:B1 0.000620218
22 *1:11 0.000747752
23 *13:A1 0.000335519
24 *1:12 0.000579789
25 *14:A 0.000318391
26 *1:13 0.000475047
27 *15:A1 0.000251752
28 *1:14 0.000913661
29 *16:A 0.000372495
30 *1:15 0.000889673
31 *17:A1 0.000316453
32 *1:16 0.00172888
33 *18:A 0.000547362
34 *1:17 0.0011381
35 *19:A 0.000608585
36 *1:18 0.00104797
37 *20:A 0.000720233
38 *1:19 0.000702987
39 *21:A 0.00045393
40 *1:20 0.00073514
41 *22:B1 0.000510236
42 *1:21 0.000947279
43 *23:A 0.000230022
44 *1:22 0.00103751
45 *24:B 0.00034359
46 *1:23 0.00107507
47 *25:B 0.00050596
*RES
1 *2:Y *1:1 0.783308
2 *1:1 *3:A 0.893578
3 *1:1 *1:2 0.743707
4 *1:2 *4:A 0.449871
5 *2:Y *1:3 0.730833
6 *1:3 *5:A 0.840623
7 *2:Y *1:4 0.464665
8 *1:4 *6:B1 0.388298
9 *1:2 *1:5 0.985708
10 *1:5 *7:B1 0.420162
11 *1:2 *1:6 1.12194
12 *1:6 *8:A 0.531353
13 *1:2 *1:7 0.768106
14 *1:7 *9:A 0.481162
15 *1:5 *1:8 0.809556
16 *1:8 *10:A 0.665051
17 *1:8 *1:9 0.874413
18 *1:9 *11:A 0.756479
19 *1:5 *1:10 0.936383
20 *1:10 *12:B1 1.06922
21 *1:8 *1:11 0.710668
22 *1:11 *13:A1 0.578418
23 *1:10 *1:12 0.450638
24 *1:12 *14:A 0.548889
25 *1:4 *1:13 0.38495
26 *1:13 *15:A1 0.434008
27 *2:Y *1:14 0.503581
28 *1:14 *16:A 0.642163
29 *1:5 *1:15 0.988202
30 *1:15 *17:A1 0.54555
31 *1:2 *1:16 0.8406
32 *1:16 *18:A 0.943625
33 *1:5 *1:17 0.912865
34 *1:17 *19:A 1.04917
35 *1:9 *1:18 0.564998
36 *1:18 *20:A 1.24164
37 *1:14 *1:19 0.429362
38 *1:19 *21:A 0.782552
39 *1:9 *1:20 0.387722
40 *1:20 *22:B1 0.879622
41 *1:10 *1:21 1.23651
42 *1:21 *23:A 0.396547
43 *1:16 *1:22 1.19628
44 *1:22 *24:B 0.592332
45 *1:9 *1:23 0.981125
46 *1:23 *25:B 0.872249
*END
