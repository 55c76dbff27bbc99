*SPEF "ieee 1481-1999"
*DESIGN "case_s19_876062"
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

*PORTS
in I

*D_NET *1 0.0907068
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:B I *D sky130_fd_sc_hd__nand2_1
*I *13:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__inv_2
*I *15:A I *D sky130_fd_sc_hd__inv_4
*I *16:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A I *D sky130_fd_sc_hd__inv_2
*I *18:A I *D sky130_fd_sc_hd__nand2_1
*I *19:A I *D sky130_fd_sc_hd__inv_1
*I *20:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *21:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00243386
2 *1:1 0.00410618
3 *3:A 0.00107129
4 *1:2 0.00416399
5 *4:A 0.000962605
6 *1:3 0.00699731
7 *5:B1 0.000903135
8 *1:4 0.00415849
9 *6:A 0.0011114
10 *1:5 0.00443884
11 *7:A2 0.00138017
12 *1:6 0.00538684
13 *8:A 0.00109428
14 *1:7 0.00352501
15 *9:B 0.00136035
16 *1:8 0.00313067
17 *10:A1 0.00126564
18 *1:9 0.00360418
19 *11:B1 0.000642703
20 *1:10 0.00172515
21 *12:B 0.000957449
22 *1:11 0.0029185
23 *13:B1 0.00136785
24 *1:12 0.00217745
25 *14:A 0.000774836
26 *1:13 0.00199446
27 *15:A 0.00137449
28 *1:14 0.00237172
29 *16:A1 0.00153982
30 *1:15 0.00208564
31 *17:A 0.000960545
32 *1:16 0.00314432
33 *18:A 0.00150364
34 *1:17 0.00222525
35 *19:A 0.000960296
36 *1:18 0.00444975
37 *20:A2 0.00142039
38 *1:19 0.00324165
39 *21:B1 0.00177669
*RES
1 *2:Y *1:1 19.594
2 *1:1 *3:A 22.5743
3 *1:1 *1:2 29.6626
4 *1:2 *4:A 20.2841
5 *2:Y *1:3 15.5156
6 *1:3 *5:B1 19.031
7 *1:3 *1:4 34.6526
8 *1:4 *6:A 23.4195
9 *1:2 *1:5 37.7973
10 *1:5 *7:A2 29.0831
11 *1:1 *1:6 14.695
12 *1:6 *8:A 23.0587
13 *1:3 *1:7 21.9059
14 *1:7 *9:B 28.6654
15 *1:3 *1:8 21.7704
16 *1:8 *10:A1 26.6696
17 *1:6 *1:9 29.729
18 *1:9 *11:B1 13.5431
19 *2:Y *1:10 16.1771
20 *1:10 *12:B 20.1755
21 *1:9 *1:11 32.6755
22 *1:11 *13:B1 28.8235
23 *1:4 *1:12 29.5561
24 *1:12 *14:A 16.3274
25 *1:6 *1:13 13.0641
26 *1:13 *15:A 28.9633
27 *1:8 *1:14 17.5298
28 *1:14 *16:A1 32.4473
29 *1:7 *1:15 23.7081
30 *1:15 *17:A 20.2407
31 *1:3 *1:16 34.5726
32 *1:16 *18:A 31.685
33 *1:5 *1:17 26.6554
34 *1:17 *19:A 20.2355
35 *1:6 *1:18 32.9652
36 *1:18 *20:A2 29.9306
37 *1:18 *1:19 30.87
38 *1:19 *21:B1 37.4386
*END
