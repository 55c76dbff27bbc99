*SPEF "ieee 1481-1999"
*DESIGN "case_s20_432598"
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

*D_NET *1 1.20338
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:A I *D sky130_fd_sc_hd__inv_8
*I *9:A I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__inv_4
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:A I *D sky130_fd_sc_hd__inv_4
*I *13:A I *D sky130_fd_sc_hd__nand2_1
*I *14:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *16:A I *D sky130_fd_sc_hd__inv_8
*I *17:A I *D sky130_fd_sc_hd__inv_4
*I *18:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A I *D sky130_fd_sc_hd__inv_2
*I *20:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *21:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *22:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0697224
2 *1:1 0.0373195
3 *3:B1 0.0198772
4 *1:2 0.117474
5 *4:A 0.0156775
6 *1:3 0.0505581
7 *5:A 0.0186826
8 *1:4 0.0406679
9 *6:A 0.0205703
10 *1:5 0.0688149
11 *7:A 0.00874168
12 *1:6 0.0574331
13 *8:A 0.0183336
14 *1:7 0.0258131
15 *9:A 0.0117124
16 *1:8 0.03804
17 *10:A 0.00617825
18 *1:9 0.0470006
19 *11:A 0.0167727
20 *1:10 0.0280115
21 *12:A 0.00627393
22 *1:11 0.0318997
23 *13:A 0.0119235
24 *1:12 0.056221
25 *14:B1 0.021701
26 *1:13 0.0413079
27 *15:A2 0.0187037
28 *1:14 0.0303451
29 *16:A 0.00830311
30 *1:15 0.0234592
31 *17:A 0.0168186
32 *1:16 0.0300796
33 *18:A2 0.0120858
34 *1:17 0.0170988
35 *19:A 0.0102164
36 *1:18 0.0390002
37 *20:A2 0.0230996
38 *1:19 0.0286606
39 *21:A2 0.0206545
40 *1:20 0.0251128
41 *22:B 0.0130116
*RES
1 *2:Y *1:1 30.0698
2 *1:1 *3:B1 34.2672
3 *2:Y *1:2 38.8683
4 *1:2 *4:A 27.0272
5 *1:2 *1:3 34.845
6 *1:3 *5:A 32.2078
7 *2:Y *1:4 13.7854
8 *1:4 *6:A 35.4621
9 *1:2 *1:5 33.549
10 *1:5 *7:A 15.0702
11 *1:3 *1:6 20.1068
12 *1:6 *8:A 31.6062
13 *1:6 *1:7 24.3089
14 *1:7 *9:A 20.1916
15 *1:2 *1:8 29.2611
16 *1:8 *10:A 10.651
17 *1:5 *1:9 14.112
18 *1:9 *11:A 28.9153
19 *2:Y *1:10 37.4744
20 *1:10 *12:A 10.8159
21 *1:6 *1:11 22.9899
22 *1:11 *13:A 20.5555
23 *1:5 *1:12 28.4905
24 *1:12 *14:B1 37.4114
25 *1:2 *1:13 38.9683
26 *1:13 *15:A2 32.2443
27 *1:9 *1:14 37.9993
28 *1:14 *16:A 14.3141
29 *1:11 *1:15 11.4481
30 *1:15 *17:A 28.9944
31 *1:12 *1:16 31.0203
32 *1:16 *18:A2 20.8353
33 *1:8 *1:17 11.8649
34 *1:17 *19:A 17.6126
35 *1:5 *1:18 27.4117
36 *1:18 *20:A2 39.8226
37 *1:8 *1:19 13.802
38 *1:19 *21:A2 35.6073
39 *1:4 *1:20 20.8618
40 *1:20 *22:B 22.4313
*END
