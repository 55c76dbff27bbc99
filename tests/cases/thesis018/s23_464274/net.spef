*SPEF "ieee 1481-1999"
*DESIGN "case_s23_464274"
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

*D_NET *1 0.065866
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__inv_4
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*I *11:B I *D sky130_fd_sc_hd__nand2_1
*I *12:A I *D sky130_fd_sc_hd__inv_1
*I *13:A I *D sky130_fd_sc_hd__nand2_1
*I *14:B I *D sky130_fd_sc_hd__nand2_1
*I *15:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *16:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A I *D sky130_fd_sc_hd__inv_1
*I *18:A I *D sky130_fd_sc_hd__inv_2
*I *19:A I *D sky130_fd_sc_hd__inv_1
*I *20:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *21:A I *D sky130_fd_sc_hd__inv_2
*I *22:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *23:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *24:A I *D sky130_fd_sc_hd__nand2_1
*I *25:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00166581
2 *1:1 0.00309442
3 *3:B 0.000605247
4 *1:2 0.00170197
5 *4:B1 0.000360707
6 *1:3 0.00568114
7 *5:A 0.000984939
8 *1:4 0.00118982
9 *6:B1 0.000632158
10 *1:5 0.00287517
11 *7:A 0.000608955
12 *1:6 0.00268854
13 *8:B 0.000911718
14 *1:7 0.00225434
15 *9:A 0.000794378
16 *1:8 0.00263387
17 *10:B 0.00067302
18 *1:9 0.001949
19 *11:B 0.000956144
20 *1:10 0.00423868
21 *12:A 0.000850932
22 *1:11 0.00144958
23 *13:A 0.000442383
24 *1:12 0.00170079
25 *14:B 0.000779474
26 *1:13 0.00134568
27 *15:B1 0.000376975
28 *1:14 0.00145829
29 *16:A2 0.000788414
30 *1:15 0.00145812
31 *17:A 0.000971795
32 *1:16 0.00125284
33 *18:A 0.000927552
34 *1:17 0.00191919
35 *19:A 0.000936289
36 *1:18 0.00145188
37 *20:B1 0.000751882
38 *1:19 0.00189949
39 *21:A 0.000960564
40 *1:20 0.00150494
41 *22:A2 0.000993561
42 *1:21 0.000998377
43 *23:A1 0.000478571
44 *1:22 0.00121999
45 *24:A 0.000747582
46 *1:23 0.00123597
47 *25:A 0.000464889
*RES
1 *2:Y *1:1 1.24114
2 *1:1 *3:B 1.04341
3 *1:1 *1:2 1.10552
4 *1:2 *4:B1 0.62184
5 *1:1 *1:3 0.983162
6 *1:3 *5:A 1.69798
7 *1:1 *1:4 0.961378
8 *1:4 *6:B1 1.08981
9 *1:3 *1:5 1.34766
10 *1:5 *7:A 1.04981
11 *2:Y *1:6 1.63063
12 *1:6 *8:B 1.57176
13 *1:3 *1:7 1.66213
14 *1:7 *9:A 1.36947
15 *1:5 *1:8 0.84754
16 *1:8 *10:B 1.16025
17 *1:5 *1:9 1.71164
18 *1:9 *11:B 1.64834
19 *1:6 *1:10 0.871747
20 *1:10 *12:A 1.46696
21 *1:7 *1:11 0.854765
22 *1:11 *13:A 0.762645
23 *1:10 *1:12 1.58831
24 *1:12 *14:B 1.34377
25 *1:3 *1:13 1.67
26 *1:13 *15:B1 0.649886
27 *1:10 *1:14 1.15483
28 *1:14 *16:A2 1.35919
29 *1:8 *1:15 0.838398
30 *1:15 *17:A 1.67532
31 *1:6 *1:16 0.560776
32 *1:16 *18:A 1.59905
33 *1:8 *1:17 1.69447
34 *1:17 *19:A 1.61411
35 *1:2 *1:18 1.20676
36 *1:18 *20:B1 1.29621
37 *1:3 *1:19 1.61865
38 *1:19 *21:A 1.65596
39 *1:11 *1:20 0.8816
40 *1:20 *22:A2 1.71285
41 *1:10 *1:21 0.896119
42 *1:21 *23:A1 0.825032
43 *1:3 *1:22 0.814408
44 *1:22 *24:A 1.28879
45 *1:10 *1:23 1.3293
46 *1:23 *25:A 0.801444
*END
