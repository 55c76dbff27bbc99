*SPEF "ieee 1481-1999"
*DESIGN "case_s20_995028_heavy_slow"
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

*D_NET *1 0.519737
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_8
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:B I *D sky130_fd_sc_hd__nand2_1
*I *12:A I *D sky130_fd_sc_hd__inv_4
*I *13:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A I *D sky130_fd_sc_hd__inv_2
*I *16:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A I *D sky130_fd_sc_hd__nand2_1
*I *18:A I *D sky130_fd_sc_hd__inv_8
*I *19:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *20:A I *D sky130_fd_sc_hd__inv_4
*I *21:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *22:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.0369197
2 *1:1 0.0226947
3 *3:A2 0.00417841
4 *1:2 0.0232342
5 *4:A 0.0070755
6 *1:3 0.0454026
7 *5:A1 0.00601564
8 *1:4 0.0158756
9 *6:A 0.00775415
10 *1:5 0.0164675
11 *7:A 0.00702363
12 *1:6 0.02244
13 *8:A1 0.00292818
14 *1:7 0.0146892
15 *9:A 0.00568986
16 *1:8 0.0105665
17 *10:B1 0.00409058
18 *1:9 0.0161329
19 *11:B 0.00462232
20 *1:10 0.0106177
21 *12:A 0.00637614
22 *1:11 0.0230763
23 *13:A2 0.00896128
24 *1:12 0.0157139
25 *14:A2 0.00830767
26 *1:13 0.014409
27 *15:A 0.00948732
28 *1:14 0.0174282
29 *16:A2 0.00627271
30 *1:15 0.012398
31 *17:A 0.0045501
32 *1:16 0.0222066
33 *18:A 0.0109466
34 *1:17 0.0151124
35 *19:B1 0.00802908
36 *1:18 0.0174857
37 *20:A 0.0111558
38 *1:19 0.00667716
39 *21:B1 0.00366539
40 *1:20 0.00965632
41 *22:A 0.00340218
*RES
1 *2:Y *1:1 9.90697
2 *1:1 *3:A2 7.20336
3 *2:Y *1:2 8.30295
4 *1:2 *4:A 12.1978
5 *1:2 *1:3 8.38963
6 *1:3 *5:A1 10.3707
7 *1:3 *1:4 5.77468
8 *1:4 *6:A 13.3678
9 *1:3 *1:5 16.2807
10 *1:5 *7:A 12.1084
11 *1:4 *1:6 8.22625
12 *1:6 *8:A1 5.04804
13 *2:Y *1:7 15.5144
14 *1:7 *9:A 9.80902
15 *1:2 *1:8 11.1641
16 *1:8 *10:B1 7.05196
17 *1:6 *1:9 12.6431
18 *1:9 *11:B 7.96864
19 *1:3 *1:10 7.31223
20 *1:10 *12:A 10.9921
21 *2:Y *1:11 19.1415
22 *1:11 *13:A2 15.4488
23 *1:6 *1:12 12.768
24 *1:12 *14:A2 14.322
25 *1:1 *1:13 8.48467
26 *1:13 *15:A 16.3557
27 *1:3 *1:14 19.2315
28 *1:14 *16:A2 10.8138
29 *1:1 *1:15 13.5294
30 *1:15 *17:A 7.84415
31 *1:9 *1:16 7.20048
32 *1:16 *18:A 18.8713
33 *1:16 *1:17 12.2113
34 *1:17 *19:B1 13.8417
35 *1:3 *1:18 10.9124
36 *1:18 *20:A 19.2321
37 *1:11 *1:19 5.19214
38 *1:19 *21:B1 6.31894
39 *2:Y *1:20 10.7818
40 *1:20 *22:A 5.86519
*END
