*SPEF "ieee 1481-1999"
*DESIGN "case_s23_2280963_heavy_fast"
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

*D_NET *1 0.736732
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A I *D sky130_fd_sc_hd__inv_4
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_1
*I *13:A I *D sky130_fd_sc_hd__nand2_1
*I *14:A I *D sky130_fd_sc_hd__inv_2
*I *15:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *16:A I *D sky130_fd_sc_hd__inv_1
*I *17:A I *D sky130_fd_sc_hd__nand2_1
*I *18:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A I *D sky130_fd_sc_hd__inv_4
*I *20:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *21:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *22:A I *D sky130_fd_sc_hd__inv_1
*I *23:A I *D sky130_fd_sc_hd__inv_2
*I *24:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *25:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.0147566
2 *1:1 0.0298077
3 *3:A2 0.0058848
4 *1:2 0.0233338
5 *4:A2 0.00792711
6 *1:3 0.0219263
7 *5:B1 0.00648646
8 *1:4 0.0380767
9 *6:A 0.0106732
10 *1:5 0.0372598
11 *7:A2 0.0107988
12 *1:6 0.0165285
13 *8:A 0.0128709
14 *1:7 0.0140854
15 *9:A 0.0038166
16 *1:8 0.0350177
17 *10:B1 0.00651933
18 *1:9 0.0251652
19 *11:B1 0.00852197
20 *1:10 0.0176941
21 *12:A 0.00692165
22 *1:11 0.0266731
23 *13:A 0.0121113
24 *1:12 0.010271
25 *14:A 0.00353387
26 *1:13 0.0172932
27 *15:A1 0.0107752
28 *1:14 0.0417719
29 *16:A 0.0104682
30 *1:15 0.0296835
31 *17:A 0.0101923
32 *1:16 0.0155616
33 *18:B1 0.0039911
34 *1:17 0.0278324
35 *19:A 0.0108654
36 *1:18 0.0134216
37 *20:B1 0.00394842
38 *1:19 0.0145532
39 *21:A1 0.0056333
40 *1:20 0.024042
41 *22:A 0.0122699
42 *1:21 0.0141533
43 *23:A 0.00659295
44 *1:22 0.0225626
45 *24:B1 0.0106678
46 *1:23 0.0173759
47 *25:A 0.00641389
*RES
1 *2:Y *1:1 11.3951
2 *1:1 *3:A2 10.1451
3 *1:1 *1:2 9.45974
4 *1:2 *4:A2 13.6659
5 *1:2 *1:3 17.1005
6 *1:3 *5:B1 11.1823
7 *2:Y *1:4 7.73907
8 *1:4 *6:A 18.4
9 *1:4 *1:5 8.14846
10 *1:5 *7:A2 18.6165
11 *2:Y *1:6 6.3055
12 *1:6 *8:A 22.1888
13 *1:3 *1:7 9.51695
14 *1:7 *9:A 6.57962
15 *1:4 *1:8 20.1182
16 *1:8 *10:B1 11.239
17 *1:7 *1:9 8.18598
18 *1:9 *11:B1 14.6914
19 *1:5 *1:10 18.5711
20 *1:10 *12:A 11.9326
21 *1:1 *1:11 8.77259
22 *1:11 *13:A 20.8793
23 *1:1 *1:12 11.6145
24 *1:12 *14:A 6.09222
25 *1:4 *1:13 11.2366
26 *1:13 *15:A1 18.5759
27 *1:8 *1:14 9.06454
28 *1:14 *16:A 18.0466
29 *1:14 *1:15 13.3073
30 *1:15 *17:A 17.571
31 *1:8 *1:16 19.947
32 *1:16 *18:B1 6.88046
33 *1:14 *1:17 16.2167
34 *1:17 *19:A 18.7314
35 *1:11 *1:18 16.3312
36 *1:18 *20:B1 6.80688
37 *1:14 *1:19 15.3775
38 *1:19 *21:A1 9.71152
39 *1:15 *1:20 20.2946
40 *1:20 *22:A 21.1526
41 *1:17 *1:21 13.0337
42 *1:21 *23:A 11.3659
43 *1:9 *1:22 20.5061
44 *1:22 *24:B1 18.3907
45 *1:5 *1:23 18.898
46 *1:23 *25:A 11.0572
*END
