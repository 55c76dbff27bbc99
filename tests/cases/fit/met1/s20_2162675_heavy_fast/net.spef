*SPEF "ieee 1481-1999"
*DESIGN "case_s20_2162675_heavy_fast"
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

*D_NET *1 0.437619
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__inv_2
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_8
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_8
*I *13:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *14:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A I *D sky130_fd_sc_hd__inv_4
*I *16:A I *D sky130_fd_sc_hd__inv_2
*I *17:A I *D sky130_fd_sc_hd__inv_8
*I *18:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *20:A I *D sky130_fd_sc_hd__inv_8
*I *21:A I *D sky130_fd_sc_hd__inv_1
*I *22:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0222044
2 *1:1 0.0283341
3 *3:A 0.00732121
4 *1:2 0.0370772
5 *4:A1 0.00801849
6 *1:3 0.0178456
7 *5:A 0.00831487
8 *1:4 0.00465533
9 *6:A 0.00235689
10 *1:5 0.0148948
11 *7:B 0.00553526
12 *1:6 0.0163933
13 *8:A 0.00307077
14 *1:7 0.0126906
15 *9:A1 0.00812953
16 *1:8 0.0154554
17 *10:A 0.00719048
18 *1:9 0.0207956
19 *11:B1 0.00811339
20 *1:10 0.00849422
21 *12:A 0.00244867
22 *1:11 0.0148921
23 *13:A2 0.00566752
24 *1:12 0.00586069
25 *14:B1 0.00229734
26 *1:13 0.0168247
27 *15:A 0.00690222
28 *1:14 0.013588
29 *16:A 0.00388625
30 *1:15 0.0200991
31 *17:A 0.00600493
32 *1:16 0.0106265
33 *18:B1 0.00297998
34 *1:17 0.00937784
35 *19:A1 0.00446944
36 *1:18 0.0187718
37 *20:A 0.00450071
38 *1:19 0.0103535
39 *21:A 0.00286623
40 *1:20 0.0126576
41 *22:A 0.0056528
*RES
1 *2:Y *1:1 121.564
2 *1:1 *3:A 154.274
3 *1:1 *1:2 167.879
4 *1:2 *4:A1 168.967
5 *1:2 *1:3 125.745
6 *1:3 *5:A 175.212
7 *1:2 *1:4 48.433
8 *1:4 *6:A 49.6646
9 *2:Y *1:5 57.1806
10 *1:5 *7:B 116.64
11 *1:1 *1:6 153.342
12 *1:6 *8:A 64.7076
13 *1:2 *1:7 96.1108
14 *1:7 *9:A1 171.306
15 *1:2 *1:8 174.159
16 *1:8 *10:A 151.519
17 *2:Y *1:9 128.019
18 *1:9 *11:B1 170.966
19 *1:6 *1:10 127.393
20 *1:10 *12:A 51.5986
21 *1:5 *1:11 140.046
22 *1:11 *13:A2 119.427
23 *1:3 *1:12 75.0873
24 *1:12 *14:B1 48.4097
25 *1:11 *1:13 54.3358
26 *1:13 *15:A 145.444
27 *1:13 *1:14 51.3207
28 *1:14 *16:A 81.8916
29 *1:9 *1:15 139.223
30 *1:15 *17:A 126.537
31 *2:Y *1:16 161.129
32 *1:16 *18:B1 62.7946
33 *1:13 *1:17 103.43
34 *1:17 *19:A1 94.1806
35 *1:14 *1:18 153.116
36 *1:18 *20:A 94.8396
37 *1:15 *1:19 157.772
38 *1:19 *21:A 60.3976
39 *1:18 *1:20 147.605
40 *1:20 *22:A 119.117
*END
