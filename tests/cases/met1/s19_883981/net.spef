*SPEF "ieee 1481-1999"
*DESIGN "case_s19_883981"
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

*PORTS
in I

*D_NET *1 0.0769697
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__inv_2
*I *11:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__nand2_1
*I *13:A I *D sky130_fd_sc_hd__inv_2
*I *14:B I *D sky130_fd_sc_hd__nand2_1
*I *15:A I *D sky130_fd_sc_hd__inv_1
*I *16:A I *D sky130_fd_sc_hd__inv_1
*I *17:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *18:A I *D sky130_fd_sc_hd__inv_4
*I *19:A I *D sky130_fd_sc_hd__inv_1
*I *20:A I *D sky130_fd_sc_hd__inv_2
*I *21:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.00285009
2 *1:1 0.00248805
3 *3:B1 0.000833604
4 *1:2 0.0030081
5 *4:A1 0.00178567
6 *1:3 0.00269489
7 *5:A 0.000899154
8 *1:4 0.00614626
9 *6:A 0.00103414
10 *1:5 0.00466127
11 *7:A1 0.00159922
12 *1:6 0.00299608
13 *8:A 0.00107909
14 *1:7 0.00446974
15 *9:A 0.000774936
16 *1:8 0.0021965
17 *10:A 0.000638402
18 *1:9 0.00291768
19 *11:A1 0.00147797
20 *1:10 0.00353184
21 *12:A 0.00139331
22 *1:11 0.0014699
23 *13:A 0.000578848
24 *1:12 0.0032572
25 *14:B 0.000504349
26 *1:13 0.00215214
27 *15:A 0.000711411
28 *1:14 0.00356447
29 *16:A 0.00156894
30 *1:15 0.00225585
31 *17:B1 0.000992187
32 *1:16 0.00141294
33 *18:A 0.000849787
34 *1:17 0.00225188
35 *19:A 0.000888966
36 *1:18 0.00194365
37 *20:A 0.000896115
38 *1:19 0.0014422
39 *21:A 0.000752904
*RES
1 *2:Y *1:1 12.3527
2 *1:1 *3:B1 17.5658
3 *2:Y *1:2 11.7031
4 *1:2 *4:A1 37.6279
5 *2:Y *1:3 13.1032
6 *1:3 *5:A 18.9471
7 *2:Y *1:4 22.8983
8 *1:4 *6:A 21.7914
9 *1:4 *1:5 34.1862
10 *1:5 *7:A1 33.699
11 *1:3 *1:6 12.8699
12 *1:6 *8:A 22.7386
13 *1:1 *1:7 22.5099
14 *1:7 *9:A 16.3296
15 *1:2 *1:8 14.0559
16 *1:8 *10:A 13.4525
17 *1:5 *1:9 30.3378
18 *1:9 *11:A1 31.1439
19 *1:4 *1:10 14.7043
20 *1:10 *12:A 29.3599
21 *1:8 *1:11 18.7764
22 *1:11 *13:A 12.1976
23 *1:4 *1:12 35.9346
24 *1:12 *14:B 10.6277
25 *1:10 *1:13 30.3591
26 *1:13 *15:A 14.9909
27 *1:6 *1:14 27.5251
28 *1:14 *16:A 33.061
29 *1:7 *1:15 26.628
30 *1:15 *17:B1 20.9075
31 *1:3 *1:16 11.8668
32 *1:16 *18:A 17.9068
33 *1:7 *1:17 28.7194
34 *1:17 *19:A 18.7324
35 *1:12 *1:18 22.0739
36 *1:18 *20:A 18.8831
37 *1:14 *1:19 14.5249
38 *1:19 *21:A 15.8653
*END
