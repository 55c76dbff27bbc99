*SPEF "ieee 1481-1999"
*DESIGN "case_s20_2170068_heavy_slow"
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

*D_NET *1 0.597493
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:A I *D sky130_fd_sc_hd__inv_2
*I *12:B I *D sky130_fd_sc_hd__nand2_1
*I *13:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__inv_4
*I *15:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *16:A I *D sky130_fd_sc_hd__inv_8
*I *17:A I *D sky130_fd_sc_hd__inv_8
*I *18:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *19:B I *D sky130_fd_sc_hd__nand2_1
*I *20:A I *D sky130_fd_sc_hd__inv_1
*I *21:A I *D sky130_fd_sc_hd__inv_2
*I *22:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.028196
2 *1:1 0.0149557
3 *3:B1 0.00609343
4 *1:2 0.0349592
5 *4:B1 0.00541197
6 *1:3 0.0366384
7 *5:B1 0.00809233
8 *1:4 0.010666
9 *6:A 0.0063956
10 *1:5 0.024653
11 *7:A 0.00630846
12 *1:6 0.0223925
13 *8:A 0.00732307
14 *1:7 0.0172245
15 *9:B 0.0107546
16 *1:8 0.0341084
17 *10:A 0.00435648
18 *1:9 0.0319256
19 *11:A 0.00876196
20 *1:10 0.0265556
21 *12:B 0.0111039
22 *1:11 0.012733
23 *13:A2 0.00430725
24 *1:12 0.0179694
25 *14:A 0.0111681
26 *1:13 0.02285
27 *15:A2 0.00744521
28 *1:14 0.0171912
29 *16:A 0.00708071
30 *1:15 0.014248
31 *17:A 0.00770573
32 *1:16 0.0168428
33 *18:A2 0.0111001
34 *1:17 0.0131017
35 *19:B 0.00301831
36 *1:18 0.0249684
37 *20:A 0.00827027
38 *1:19 0.0137932
39 *21:A 0.00484092
40 *1:20 0.0158906
41 *22:B1 0.00609163
*RES
1 *2:Y *1:1 96.7605
2 *1:1 *3:B1 128.402
3 *2:Y *1:2 167.242
4 *1:2 *4:B1 114.042
5 *1:2 *1:3 110.658
6 *1:3 *5:B1 170.522
7 *1:1 *1:4 89.9864
8 *1:4 *6:A 134.769
9 *2:Y *1:5 198.818
10 *1:5 *7:A 132.933
11 *1:3 *1:6 181.212
12 *1:6 *8:A 154.313
13 *1:6 *1:7 136.333
14 *1:7 *9:B 226.623
15 *1:2 *1:8 201.406
16 *1:8 *10:A 91.8004
17 *2:Y *1:9 131.328
18 *1:9 *11:A 184.633
19 *1:5 *1:10 187.74
20 *1:10 *12:B 233.983
21 *1:9 *1:11 177.549
22 *1:11 *13:A2 90.7629
23 *1:2 *1:12 143.318
24 *1:12 *14:A 235.336
25 *1:9 *1:13 179.231
26 *1:13 *15:A2 156.886
27 *1:8 *1:14 213.05
28 *1:14 *16:A 149.206
29 *1:10 *1:15 137.86
30 *1:15 *17:A 162.376
31 *1:3 *1:16 121.012
32 *1:16 *18:A2 233.902
33 *1:8 *1:17 212.479
34 *1:17 *19:B 63.6021
35 *1:13 *1:18 145.38
36 *1:18 *20:A 174.272
37 *1:3 *1:19 188.644
38 *1:19 *21:A 102.009
39 *1:18 *1:20 206.484
40 *1:20 *22:B1 128.364
*END
