*SPEF "ieee 1481-1999"
*DESIGN "case_s23_2288356_heavy_slow"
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

*D_NET *1 0.795192
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:A I *D sky130_fd_sc_hd__inv_1
*I *11:A I *D sky130_fd_sc_hd__inv_1
*I *12:A I *D sky130_fd_sc_hd__inv_4
*I *13:B I *D sky130_fd_sc_hd__nand2_1
*I *14:A I *D sky130_fd_sc_hd__nand2_1
*I *15:A I *D sky130_fd_sc_hd__inv_4
*I *16:A I *D sky130_fd_sc_hd__inv_4
*I *17:B I *D sky130_fd_sc_hd__nand2_1
*I *18:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A I *D sky130_fd_sc_hd__inv_2
*I *20:A I *D sky130_fd_sc_hd__nand2_1
*I *21:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *22:A I *D sky130_fd_sc_hd__nand2_1
*I *23:A I *D sky130_fd_sc_hd__nand2_1
*I *24:A I *D sky130_fd_sc_hd__inv_4
*I *25:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0300314
2 *1:1 0.0251421
3 *3:A 0.00923419
4 *1:2 0.0342572
5 *4:B1 0.00638454
6 *1:3 0.0541045
7 *5:A2 0.0097792
8 *1:4 0.0356775
9 *6:A 0.0100909
10 *1:5 0.0166592
11 *7:B 0.00451811
12 *1:6 0.0461203
13 *8:A2 0.0100096
14 *1:7 0.0292033
15 *9:A 0.0123337
16 *1:8 0.0361603
17 *10:A 0.0118872
18 *1:9 0.014678
19 *11:A 0.00786702
20 *1:10 0.0113124
21 *12:A 0.00465815
22 *1:11 0.00763055
23 *13:B 0.00442074
24 *1:12 0.0162156
25 *14:A 0.0122962
26 *1:13 0.0194801
27 *15:A 0.00893487
28 *1:14 0.0393579
29 *16:A 0.00674902
30 *1:15 0.0165301
31 *17:B 0.0122532
32 *1:16 0.0148532
33 *18:A1 0.00494887
34 *1:17 0.0182666
35 *19:A 0.00877913
36 *1:18 0.0226486
37 *20:A 0.0107215
38 *1:19 0.026445
39 *21:A2 0.00737305
40 *1:20 0.021863
41 *22:A 0.0114614
42 *1:21 0.0154452
43 *23:A 0.00828932
44 *1:22 0.0183033
45 *24:A 0.00684088
46 *1:23 0.0229863
47 *25:B1 0.0119896
*RES
1 *2:Y *1:1 13.2074
2 *1:1 *3:A 15.9193
3 *2:Y *1:2 20.1548
4 *1:2 *4:B1 11.0066
5 *1:1 *1:3 14.2171
6 *1:3 *5:A2 16.8589
7 *1:2 *1:4 8.1356
8 *1:4 *6:A 17.3962
9 *1:3 *1:5 20.9306
10 *1:5 *7:B 7.78899
11 *2:Y *1:6 18.4104
12 *1:6 *8:A2 17.256
13 *1:3 *1:7 10.7022
14 *1:7 *9:A 21.2627
15 *1:7 *1:8 18.3802
16 *1:8 *10:A 20.493
17 *1:6 *1:9 11.7417
18 *1:9 *11:A 13.5623
19 *1:3 *1:10 11.4716
20 *1:10 *12:A 8.03042
21 *1:8 *1:11 5.53355
22 *1:11 *13:B 7.62113
23 *1:3 *1:12 6.75674
24 *1:12 *14:A 21.1981
25 *1:6 *1:13 18.1795
26 *1:13 *15:A 15.4033
27 *1:4 *1:14 15.4125
28 *1:14 *16:A 11.635
29 *1:14 *1:15 7.37314
30 *1:15 *17:B 21.1239
31 *1:14 *1:16 17.0745
32 *1:16 *18:A1 8.5316
33 *1:14 *1:17 16.3559
34 *1:17 *19:A 15.1348
35 *1:4 *1:18 20.5617
36 *1:18 *20:A 18.4833
37 *1:6 *1:19 13.9214
38 *1:19 *21:A2 12.7108
39 *1:8 *1:20 17.9319
40 *1:20 *22:A 19.7588
41 *1:3 *1:21 12.3363
42 *1:21 *23:A 14.2904
43 *1:2 *1:22 19.7607
44 *1:22 *24:A 11.7933
45 *1:19 *1:23 18.9577
46 *1:23 *25:B1 20.6695
*END
