*SPEF "ieee 1481-1999"
*DESIGN "case_s20_408841"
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

*D_NET *1 0.686673
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_2
*I *11:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_8
*I *13:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A I *D sky130_fd_sc_hd__nand2_1
*I *16:A I *D sky130_fd_sc_hd__inv_4
*I *17:A I *D sky130_fd_sc_hd__inv_2
*I *18:A I *D sky130_fd_sc_hd__inv_8
*I *19:A I *D sky130_fd_sc_hd__inv_8
*I *20:A I *D sky130_fd_sc_hd__inv_1
*I *21:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *22:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.00548178
2 *1:1 0.0415781
3 *3:A 0.00955644
4 *1:2 0.0233026
5 *4:A 0.0131017
6 *1:3 0.0387676
7 *5:B1 0.0072391
8 *1:4 0.0329589
9 *6:A 0.00567304
10 *1:5 0.0284812
11 *7:A 0.0141256
12 *1:6 0.0413875
13 *8:A1 0.0111404
14 *1:7 0.0283668
15 *9:A1 0.00559467
16 *1:8 0.0172279
17 *10:A 0.0106109
18 *1:9 0.0450182
19 *11:A2 0.011711
20 *1:10 0.0253244
21 *12:A 0.0136024
22 *1:11 0.019325
23 *13:A1 0.00718446
24 *1:12 0.0238105
25 *14:A1 0.01062
26 *1:13 0.0306548
27 *15:A 0.00429574
28 *1:14 0.0120168
29 *16:A 0.00404586
30 *1:15 0.0175515
31 *17:A 0.00899891
32 *1:16 0.0134656
33 *18:A 0.00781622
34 *1:17 0.0121513
35 *19:A 0.00577673
36 *1:18 0.0198047
37 *20:A 0.00910696
38 *1:19 0.0233222
39 *21:A2 0.0117876
40 *1:20 0.00930659
41 *22:A 0.0053817
*RES
1 *2:Y *1:1 9.45031
2 *1:1 *3:A 16.4748
3 *1:1 *1:2 6.57883
4 *1:2 *4:A 22.5867
5 *1:1 *1:3 15.4385
6 *1:3 *5:B1 12.4798
7 *1:1 *1:4 23.736
8 *1:4 *6:A 9.78003
9 *1:2 *1:5 11.0069
10 *1:5 *7:A 24.3519
11 *1:4 *1:6 11.0066
12 *1:6 *8:A1 19.2055
13 *1:3 *1:7 16.5182
14 *1:7 *9:A1 9.64493
15 *1:3 *1:8 11.4074
16 *1:8 *10:A 18.2926
17 *1:4 *1:9 12.2969
18 *1:9 *11:A2 20.1892
19 *1:6 *1:10 20.2082
20 *1:10 *12:A 23.4498
21 *1:6 *1:11 20.9297
22 *1:11 *13:A1 12.3856
23 *1:7 *1:12 22.7397
24 *1:12 *14:A1 18.3084
25 *1:9 *1:13 17.2601
26 *1:13 *15:A 7.40563
27 *1:5 *1:14 13.7414
28 *1:14 *16:A 6.97486
29 *1:9 *1:15 14.7443
30 *1:15 *17:A 15.5137
31 *1:13 *1:16 9.7392
32 *1:16 *18:A 13.4748
33 *1:3 *1:17 10.9894
34 *1:17 *19:A 9.95878
35 *1:13 *1:18 18.4423
36 *1:18 *20:A 15.6999
37 *1:9 *1:19 13.1187
38 *1:19 *21:A2 20.3213
39 *1:19 *1:20 6.76632
40 *1:20 *22:A 9.27777
*END
