*SPEF "ieee 1481-1999"
*DESIGN "case_s22_939414"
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

*D_NET *1 0.0423309
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:A I *D sky130_fd_sc_hd__inv_8
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:A I *D sky130_fd_sc_hd__nand2_1
*I *11:B I *D sky130_fd_sc_hd__nand2_1
*I *12:A I *D sky130_fd_sc_hd__inv_2
*I *13:A I *D sky130_fd_sc_hd__inv_1
*I *14:A I *D sky130_fd_sc_hd__nand2_1
*I *15:A I *D sky130_fd_sc_hd__nand2_1
*I *16:B I *D sky130_fd_sc_hd__nand2_1
*I *17:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *18:A I *D sky130_fd_sc_hd__inv_2
*I *19:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *20:A I *D sky130_fd_sc_hd__inv_1
*I *21:A I *D sky130_fd_sc_hd__nand2_1
*I *22:A I *D sky130_fd_sc_hd__inv_2
*I *23:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *24:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00173402
2 *1:1 0.00276839
3 *3:A 0.000675529
4 *1:2 0.00178475
5 *4:A 0.000639037
6 *1:3 0.0017252
7 *5:A 0.00036329
8 *1:4 0.000763816
9 *6:A 0.000296346
10 *1:5 0.0027437
11 *7:A 0.000626776
12 *1:6 0.00190301
13 *8:A 0.000672151
14 *1:7 0.00180236
15 *9:A 0.000620946
16 *1:8 0.00146605
17 *10:A 0.000208029
18 *1:9 0.000898431
19 *11:B 0.000497397
20 *1:10 0.00173781
21 *12:A 0.000563793
22 *1:11 0.00140596
23 *13:A 0.000641657
24 *1:12 0.00122163
25 *14:A 0.000448523
26 *1:13 0.00108787
27 *15:A 0.000634305
28 *1:14 0.000899264
29 *16:B 0.000639955
30 *1:15 0.00104801
31 *17:A1 0.000488713
32 *1:16 0.000930443
33 *18:A 0.000651433
34 *1:17 0.00095787
35 *19:A2 0.0006778
36 *1:18 0.000832341
37 *20:A 0.00046605
38 *1:19 0.00108337
39 *21:A 0.000635234
40 *1:20 0.000790992
41 *22:A 0.000292471
42 *1:21 0.000838307
43 *23:B1 0.000287862
44 *1:22 0.000669496
45 *24:B1 0.000210551
*RES
1 *2:Y *1:1 9.94626
2 *1:1 *3:A 14.2348
3 *1:1 *1:2 13.6377
4 *1:2 *4:A 13.4659
5 *1:1 *1:3 10.6665
6 *1:3 *5:A 7.65528
7 *1:1 *1:4 9.85059
8 *1:4 *6:A 6.24463
9 *2:Y *1:5 6.70714
10 *1:5 *7:A 13.2075
11 *1:3 *1:6 12.5677
12 *1:6 *8:A 14.1637
13 *2:Y *1:7 12.1676
14 *1:7 *9:A 13.0846
15 *1:6 *1:8 13.3691
16 *1:8 *10:A 4.38361
17 *1:5 *1:9 8.45062
18 *1:9 *11:B 10.4812
19 *1:8 *1:10 13.14
20 *1:10 *12:A 11.8803
21 *1:5 *1:11 4.32004
22 *1:11 *13:A 13.5211
23 *1:7 *1:12 6.8479
24 *1:12 *14:A 9.45133
25 *1:5 *1:13 9.55759
26 *1:13 *15:A 13.3661
27 *1:3 *1:14 5.46419
28 *1:14 *16:B 13.4852
29 *1:11 *1:15 11.7855
30 *1:15 *17:A1 10.2982
31 *1:7 *1:16 5.87933
32 *1:16 *18:A 13.7271
33 *1:5 *1:17 5.90166
34 *1:17 *19:A2 14.2827
35 *2:Y *1:18 7.71854
36 *1:18 *20:A 9.82065
37 *1:12 *1:19 9.44312
38 *1:19 *21:A 13.3857
39 *1:2 *1:20 10.5049
40 *1:20 *22:A 6.16299
41 *1:10 *1:21 11.599
42 *1:21 *23:B1 6.06587
43 *1:5 *1:22 9.67093
44 *1:22 *24:B1 4.43676
*END
