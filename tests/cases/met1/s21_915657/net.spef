*SPEF "ieee 1481-1999"
*DESIGN "case_s21_915657"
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

*PORTS
in I

*D_NET *1 0.404256
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_4
*I *10:A I *D sky130_fd_sc_hd__nand2_1
*I *11:A I *D sky130_fd_sc_hd__inv_1
*I *12:A I *D sky130_fd_sc_hd__inv_8
*I *13:A I *D sky130_fd_sc_hd__inv_4
*I *14:A I *D sky130_fd_sc_hd__inv_4
*I *15:A I *D sky130_fd_sc_hd__inv_2
*I *16:A I *D sky130_fd_sc_hd__nand2_1
*I *17:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *18:B I *D sky130_fd_sc_hd__nand2_1
*I *19:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *20:A I *D sky130_fd_sc_hd__inv_4
*I *21:B I *D sky130_fd_sc_hd__nand2_1
*I *22:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *23:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.0285815
2 *1:1 0.0164172
3 *3:A 0.00331754
4 *1:2 0.0150515
5 *4:A 0.00268913
6 *1:3 0.00976567
7 *5:A 0.00417604
8 *1:4 0.0167424
9 *6:A 0.00384196
10 *1:5 0.0148363
11 *7:A 0.00443901
12 *1:6 0.0112808
13 *8:A1 0.00324837
14 *1:7 0.0249834
15 *9:A 0.0026461
16 *1:8 0.0136656
17 *10:A 0.00678882
18 *1:9 0.00957301
19 *11:A 0.00585009
20 *1:10 0.0198511
21 *12:A 0.00296348
22 *1:11 0.0122965
23 *13:A 0.00296825
24 *1:12 0.013504
25 *14:A 0.00644831
26 *1:13 0.0179538
27 *15:A 0.00424107
28 *1:14 0.0168595
29 *16:A 0.00365252
30 *1:15 0.00894682
31 *17:A1 0.002217
32 *1:16 0.012455
33 *18:B 0.00587414
34 *1:17 0.00932049
35 *19:B1 0.00283015
36 *1:18 0.0111502
37 *20:A 0.00551599
38 *1:19 0.0106015
39 *21:B 0.00676456
40 *1:20 0.0112142
41 *22:B1 0.00634302
42 *1:21 0.00746335
43 *23:A 0.00492687
*RES
1 *2:Y *1:1 123.871
2 *1:1 *3:A 69.9077
3 *2:Y *1:2 128.29
4 *1:2 *4:A 56.6657
5 *1:1 *1:3 73.7176
6 *1:3 *5:A 87.9981
7 *1:2 *1:4 132.212
8 *1:4 *6:A 80.9582
9 *2:Y *1:5 94.6219
10 *1:5 *7:A 93.5393
11 *1:3 *1:6 44.0677
12 *1:6 *8:A1 68.45
13 *1:6 *1:7 125.193
14 *1:7 *9:A 55.759
15 *1:7 *1:8 144.908
16 *1:8 *10:A 143.055
17 *1:1 *1:9 78.4498
18 *1:9 *11:A 123.274
19 *1:5 *1:10 124.471
20 *1:10 *12:A 62.4468
21 *1:10 *1:11 47.8865
22 *1:11 *13:A 62.5473
23 *1:11 *1:12 148.679
24 *1:12 *14:A 135.88
25 *1:7 *1:13 147.145
26 *1:13 *15:A 89.3683
27 *1:4 *1:14 139.627
28 *1:14 *16:A 76.9664
29 *1:13 *1:15 141.812
30 *1:15 *17:A1 46.7169
31 *1:14 *1:16 138.672
32 *1:16 *18:B 123.781
33 *2:Y *1:17 136.765
34 *1:17 *19:B1 59.6373
35 *2:Y *1:18 118.726
36 *1:18 *20:A 116.234
37 *1:10 *1:19 80.8531
38 *1:19 *21:B 142.544
39 *1:10 *1:20 102.647
40 *1:20 *22:B1 133.661
41 *1:7 *1:21 53.4489
42 *1:21 *23:A 103.82
*END
