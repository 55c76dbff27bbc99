*SPEF "ieee 1481-1999"
*DESIGN "case_s20_1216760_heavy_fast"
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

*D_NET *1 0.315135
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A I *D sky130_fd_sc_hd__inv_8
*I *10:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__inv_1
*I *14:A I *D sky130_fd_sc_hd__inv_8
*I *15:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *16:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A I *D sky130_fd_sc_hd__inv_1
*I *18:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *20:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *21:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *22:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.0179607
2 *1:1 0.013714
3 *3:B1 0.0028698
4 *1:2 0.0149322
5 *4:A 0.00301183
6 *1:3 0.0216258
7 *5:A 0.00286976
8 *1:4 0.0142026
9 *6:A2 0.00626034
10 *1:5 0.0146581
11 *7:A2 0.0060677
12 *1:6 0.00854188
13 *8:A 0.00482393
14 *1:7 0.00606031
15 *9:A 0.00313963
16 *1:8 0.0162982
17 *10:A1 0.0029548
18 *1:9 0.0048113
19 *11:B1 0.00289616
20 *1:10 0.00808948
21 *12:B1 0.00302387
22 *1:11 0.0165591
23 *13:A 0.00421261
24 *1:12 0.0133858
25 *14:A 0.00201967
26 *1:13 0.00893566
27 *15:B1 0.00243829
28 *1:14 0.0109118
29 *16:B1 0.00617664
30 *1:15 0.00901797
31 *17:A 0.00556918
32 *1:16 0.00608284
33 *18:A1 0.0041601
34 *1:17 0.0124163
35 *19:A2 0.00216942
36 *1:18 0.00800475
37 *20:A2 0.00258853
38 *1:19 0.00421236
39 *21:B1 0.00208342
40 *1:20 0.0109076
41 *22:A 0.00447038
*RES
1 *2:Y *1:1 5.14448
2 *1:1 *3:B1 4.9474
3 *1:1 *1:2 9.10552
4 *1:2 *4:A 5.19224
5 *2:Y *1:3 10.1011
6 *1:3 *5:A 4.94732
7 *1:3 *1:4 7.74655
8 *1:4 *6:A2 10.7925
9 *1:1 *1:5 4.44492
10 *1:5 *7:A2 10.4604
11 *1:2 *1:6 6.40957
12 *1:6 *8:A 8.3162
13 *1:2 *1:7 5.0351
14 *1:7 *9:A 5.41257
15 *1:5 *1:8 10.3644
16 *1:8 *10:A1 5.09392
17 *1:8 *1:9 3.30159
18 *1:9 *11:B1 4.99284
19 *2:Y *1:10 8.73285
20 *1:10 *12:B1 5.213
21 *1:3 *1:11 6.32358
22 *1:11 *13:A 7.26233
23 *1:11 *1:12 8.39354
24 *1:12 *14:A 3.48181
25 *1:12 *1:13 11.2011
26 *1:13 *15:B1 4.20349
27 *1:3 *1:14 8.16317
28 *1:14 *16:B1 10.6482
29 *1:4 *1:15 5.94555
30 *1:15 *17:A 9.60098
31 *2:Y *1:16 3.31471
32 *1:16 *18:A1 7.1718
33 *1:11 *1:17 6.56766
34 *1:17 *19:A2 3.73997
35 *1:8 *1:18 9.33728
36 *1:18 *20:A2 4.4625
37 *2:Y *1:19 3.67019
38 *1:19 *21:B1 3.5917
39 *1:17 *1:20 11.0974
40 *1:20 *22:A 7.7067
*END
