*SPEF "ieee 1481-1999"
*DESIGN "case_s20_424679"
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

*D_NET *1 0.687134
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_8
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A I *D sky130_fd_sc_hd__inv_8
*I *12:A I *D sky130_fd_sc_hd__inv_4
*I *13:A I *D sky130_fd_sc_hd__inv_4
*I *14:A I *D sky130_fd_sc_hd__nand2_1
*I *15:A I *D sky130_fd_sc_hd__inv_1
*I *16:A I *D sky130_fd_sc_hd__inv_1
*I *17:A I *D sky130_fd_sc_hd__nand2_1
*I *18:A I *D sky130_fd_sc_hd__inv_1
*I *19:A I *D sky130_fd_sc_hd__inv_4
*I *20:B I *D sky130_fd_sc_hd__nand2_1
*I *21:A I *D sky130_fd_sc_hd__nand2_1
*I *22:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.0252156
2 *1:1 0.0525013
3 *3:A 0.0118132
4 *1:2 0.0416983
5 *4:A1 0.010617
6 *1:3 0.034156
7 *5:A 0.00538255
8 *1:4 0.0219685
9 *6:A 0.00483705
10 *1:5 0.0233157
11 *7:A 0.0119723
12 *1:6 0.0470156
13 *8:A2 0.00792363
14 *1:7 0.0242354
15 *9:B 0.00663555
16 *1:8 0.0272697
17 *10:B1 0.00999461
18 *1:9 0.0149211
19 *11:A 0.00928601
20 *1:10 0.0345189
21 *12:A 0.00746075
22 *1:11 0.0208137
23 *13:A 0.0109969
24 *1:12 0.0168751
25 *14:A 0.00475
26 *1:13 0.0169582
27 *15:A 0.00447185
28 *1:14 0.0178474
29 *16:A 0.00782066
30 *1:15 0.0184937
31 *17:A 0.0102713
32 *1:16 0.0160189
33 *18:A 0.011139
34 *1:17 0.0144421
35 *19:A 0.00409396
36 *1:18 0.0200702
37 *20:B 0.00911647
38 *1:19 0.0201184
39 *21:A 0.0129956
40 *1:20 0.010857
41 *22:A 0.00624443
*RES
1 *2:Y *1:1 9.90922
2 *1:1 *3:A 20.3654
3 *1:1 *1:2 10.6479
4 *1:2 *4:A1 18.3032
5 *2:Y *1:3 21.2819
6 *1:3 *5:A 9.27924
7 *1:2 *1:4 11.6942
8 *1:4 *6:A 8.33883
9 *1:1 *1:5 19.5554
10 *1:5 *7:A 20.6397
11 *1:1 *1:6 17.1741
12 *1:6 *8:A2 13.6599
13 *1:3 *1:7 9.43825
14 *1:7 *9:B 11.4394
15 *1:1 *1:8 12.8576
16 *1:8 *10:B1 17.2302
17 *1:2 *1:9 9.7146
18 *1:9 *11:A 16.0086
19 *1:6 *1:10 24.52
20 *1:10 *12:A 12.862
21 *1:8 *1:11 16.9238
22 *1:11 *13:A 18.958
23 *1:7 *1:12 20.9031
24 *1:12 *14:A 8.18877
25 *1:2 *1:13 21.5259
26 *1:13 *15:A 7.70924
27 *1:6 *1:14 17.2856
28 *1:14 *16:A 13.4824
29 *1:10 *1:15 14.175
30 *1:15 *17:A 17.7072
31 *1:6 *1:16 8.4128
32 *1:16 *18:A 19.203
33 *1:4 *1:17 17.8396
34 *1:17 *19:A 7.05779
35 *1:3 *1:18 18.8837
36 *1:18 *20:B 15.7163
37 *2:Y *1:19 12.2792
38 *1:19 *21:A 22.4038
39 *1:10 *1:20 7.9518
40 *1:20 *22:A 10.7651
*END
