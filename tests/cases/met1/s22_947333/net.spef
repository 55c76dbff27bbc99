*SPEF "ieee 1481-1999"
*DESIGN "case_s22_947333"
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

*PORTS
in I

*D_NET *1 0.0550279
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A I *D sky130_fd_sc_hd__inv_8
*I *12:A I *D sky130_fd_sc_hd__inv_2
*I *13:A I *D sky130_fd_sc_hd__inv_4
*I *14:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A I *D sky130_fd_sc_hd__inv_4
*I *16:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A I *D sky130_fd_sc_hd__nand2_1
*I *18:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *19:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *20:A I *D sky130_fd_sc_hd__inv_4
*I *21:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *22:A I *D sky130_fd_sc_hd__inv_4
*I *23:A I *D sky130_fd_sc_hd__nand2_1
*I *24:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.00226196
2 *1:1 0.00236984
3 *3:A 0.000895743
4 *1:2 0.00337217
5 *4:A2 0.000313035
6 *1:3 0.00179388
7 *5:A 0.000486224
8 *1:4 0.00354255
9 *6:B1 0.000787023
10 *1:5 0.00429387
11 *7:A 0.000554769
12 *1:6 0.00150174
13 *8:B1 0.000665346
14 *1:7 0.0016649
15 *9:B1 0.000395229
16 *1:8 0.00167121
17 *10:B1 0.000561775
18 *1:9 0.00124573
19 *11:A 0.000549352
20 *1:10 0.00103782
21 *12:A 0.000448119
22 *1:11 0.00140567
23 *13:A 0.000900159
24 *1:12 0.00113794
25 *14:B1 0.000629708
26 *1:13 0.00131691
27 *15:A 0.000551961
28 *1:14 0.00203932
29 *16:B1 0.000848679
30 *1:15 0.00186857
31 *17:A 0.000410878
32 *1:16 0.00106117
33 *18:B1 0.00039282
34 *1:17 0.00148765
35 *19:A1 0.00078138
36 *1:18 0.00150054
37 *20:A 0.000556757
38 *1:19 0.000817477
39 *21:A2 0.000440799
40 *1:20 0.0015545
41 *22:A 0.000759265
42 *1:21 0.00135748
43 *23:A 0.000797312
44 *1:22 0.00120248
45 *24:A 0.000796189
*RES
1 *2:Y *1:1 7.80716
2 *1:1 *3:A 18.8752
3 *2:Y *1:2 17.0371
4 *1:2 *4:A2 6.59632
5 *1:2 *1:3 13.7557
6 *1:3 *5:A 10.2458
7 *1:3 *1:4 13.7994
8 *1:4 *6:B1 16.5842
9 *1:4 *1:5 19.5298
10 *1:5 *7:A 11.6902
11 *1:2 *1:6 17.6246
12 *1:6 *8:B1 14.0202
13 *1:2 *1:7 16.045
14 *1:7 *9:B1 8.32832
15 *1:5 *1:8 11.5743
16 *1:8 *10:B1 11.8378
17 *1:5 *1:9 14.6741
18 *1:9 *11:A 11.576
19 *1:1 *1:10 12.4262
20 *1:10 *12:A 9.44281
21 *1:4 *1:11 10.6521
22 *1:11 *13:A 18.9683
23 *1:7 *1:12 10.7096
24 *1:12 *14:B1 13.2693
25 *1:5 *1:13 16.1191
26 *1:13 *15:A 11.631
27 *1:5 *1:14 8.3321
28 *1:14 *16:B1 17.8835
29 *1:1 *1:15 10.8291
30 *1:15 *17:A 8.65808
31 *1:4 *1:16 14.0835
32 *1:16 *18:B1 8.27755
33 *2:Y *1:17 14.8825
34 *1:17 *19:A1 16.4653
35 *1:15 *1:18 19.8875
36 *1:18 *20:A 11.7321
37 *2:Y *1:19 7.93742
38 *1:19 *21:A2 9.28857
39 *1:14 *1:20 16.7573
40 *1:20 *22:A 15.9993
41 *1:8 *1:21 11.8039
42 *1:21 *23:A 16.8011
43 *1:5 *1:22 8.5614
44 *1:22 *24:A 16.7774
*END
