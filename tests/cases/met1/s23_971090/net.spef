*SPEF "ieee 1481-1999"
*DESIGN "case_s23_971090"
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

*D_NET *1 0.0944082
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_1
*I *13:A I *D sky130_fd_sc_hd__inv_1
*I *14:A I *D sky130_fd_sc_hd__inv_2
*I *15:B I *D sky130_fd_sc_hd__nand2_1
*I *16:A I *D sky130_fd_sc_hd__inv_1
*I *17:B I *D sky130_fd_sc_hd__nand2_1
*I *18:A I *D sky130_fd_sc_hd__nand2_1
*I *19:B I *D sky130_fd_sc_hd__nand2_1
*I *20:A I *D sky130_fd_sc_hd__inv_1
*I *21:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *22:A I *D sky130_fd_sc_hd__nand2_1
*I *23:A I *D sky130_fd_sc_hd__inv_2
*I *24:A I *D sky130_fd_sc_hd__inv_4
*I *25:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00217521
2 *1:1 0.00362711
3 *3:A 0.00111008
4 *1:2 0.00448196
5 *4:A1 0.000796831
6 *1:3 0.00395867
7 *5:B 0.00103373
8 *1:4 0.00327551
9 *6:B1 0.000503012
10 *1:5 0.005741
11 *7:A 0.000954952
12 *1:6 0.00257052
13 *8:B 0.000618645
14 *1:7 0.00418079
15 *9:A1 0.00130473
16 *1:8 0.00303435
17 *10:B1 0.00145172
18 *1:9 0.00407309
19 *11:B1 0.00143688
20 *1:10 0.0033541
21 *12:A 0.00166016
22 *1:11 0.00396258
23 *13:A 0.00118205
24 *1:12 0.00254526
25 *14:A 0.00164828
26 *1:13 0.00295969
27 *15:B 0.00130145
28 *1:14 0.00124144
29 *16:A 0.000518219
30 *1:15 0.00312375
31 *17:B 0.0015915
32 *1:16 0.00110151
33 *18:A 0.000526594
34 *1:17 0.00320095
35 *19:B 0.00052151
36 *1:18 0.0014197
37 *20:A 0.000838573
38 *1:19 0.00163533
39 *21:A2 0.000862899
40 *1:20 0.00323343
41 *22:A 0.00117279
42 *1:21 0.00124432
43 *23:A 0.000531937
44 *1:22 0.00255938
45 *24:A 0.00162354
46 *1:23 0.00178319
47 *25:B 0.000735261
*RES
1 *2:Y *1:1 20.1489
2 *1:1 *3:A 23.3917
3 *1:1 *1:2 19.1426
4 *1:2 *4:A1 16.7909
5 *2:Y *1:3 25.6874
6 *1:3 *5:B 21.7829
7 *1:1 *1:4 13.7478
8 *1:4 *6:B1 10.5995
9 *1:4 *1:5 32.5599
10 *1:5 *7:A 20.1229
11 *1:2 *1:6 24.2102
12 *1:6 *8:B 13.0362
13 *1:2 *1:7 34.3007
14 *1:7 *9:A1 27.4934
15 *1:6 *1:8 16.92
16 *1:8 *10:B1 30.5908
17 *1:8 *1:9 16.4293
18 *1:9 *11:B1 30.2782
19 *1:9 *1:10 19.4182
20 *1:10 *12:A 34.983
21 *1:7 *1:11 26.304
22 *1:11 *13:A 24.9082
23 *1:5 *1:12 18.9014
24 *1:12 *14:A 34.7327
25 *1:9 *1:13 19.7029
26 *1:13 *15:B 27.4243
27 *1:13 *1:14 15.2398
28 *1:14 *16:A 10.92
29 *1:11 *1:15 32.2878
30 *1:15 *17:B 33.5362
31 *1:4 *1:16 12.1148
32 *1:16 *18:A 11.0964
33 *1:5 *1:17 34.3795
34 *1:17 *19:B 10.9893
35 *1:3 *1:18 12.2455
36 *1:18 *20:A 17.6705
37 *1:10 *1:19 16.2768
38 *1:19 *21:A2 18.1831
39 *1:3 *1:20 23.7018
40 *1:20 *22:A 24.7133
41 *1:5 *1:21 15.0113
42 *1:21 *23:A 11.209
43 *1:20 *1:22 19.7202
44 *1:22 *24:A 34.2115
45 *1:17 *1:23 22.082
46 *1:23 *25:B 15.4935
*END
