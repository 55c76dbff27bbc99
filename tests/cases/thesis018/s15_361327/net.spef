*SPEF "ieee 1481-1999"
*DESIGN "case_s15_361327"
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

*PORTS
in I

*D_NET *1 0.111028
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:A I *D sky130_fd_sc_hd__inv_2
*I *11:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *12:B I *D sky130_fd_sc_hd__nand2_1
*I *13:A I *D sky130_fd_sc_hd__inv_2
*I *14:A I *D sky130_fd_sc_hd__inv_2
*I *15:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *16:A I *D sky130_fd_sc_hd__inv_2
*I *17:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00384151
2 *1:1 0.00863744
3 *3:A 0.00266914
4 *1:2 0.00351756
5 *4:B 0.00190444
6 *1:3 0.00732857
7 *5:A1 0.00232096
8 *1:4 0.011857
9 *6:A 0.00279576
10 *1:5 0.010031
11 *7:A2 0.00248805
12 *1:6 0.00286691
13 *8:A 0.0015621
14 *1:7 0.00566669
15 *9:A 0.00199234
16 *1:8 0.0030257
17 *10:A 0.00124457
18 *1:9 0.00460848
19 *11:A2 0.00159089
20 *1:10 0.00278669
21 *12:B 0.00133018
22 *1:11 0.00299622
23 *13:A 0.00193778
24 *1:12 0.0043583
25 *14:A 0.00173586
26 *1:13 0.00359272
27 *15:A2 0.00189398
28 *1:14 0.00438485
29 *16:A 0.00235981
30 *1:15 0.00247614
31 *17:B1 0.00122647
*RES
1 *2:Y *1:1 2.2755
2 *1:1 *3:A 4.60145
3 *1:1 *1:2 2.78094
4 *1:2 *4:B 3.28316
5 *1:1 *1:3 3.40792
6 *1:3 *5:A1 4.00122
7 *2:Y *1:4 4.34706
8 *1:4 *6:A 4.81974
9 *1:4 *1:5 3.95964
10 *1:5 *7:A2 4.28927
11 *1:5 *1:6 2.24943
12 *1:6 *8:A 2.69298
13 *1:4 *1:7 3.82343
14 *1:7 *9:A 3.4347
15 *1:3 *1:8 3.07058
16 *1:8 *10:A 2.14558
17 *1:5 *1:9 2.27363
18 *1:9 *11:A2 2.74261
19 *1:7 *1:10 2.51096
20 *1:10 *12:B 2.29316
21 *1:1 *1:11 1.82469
22 *1:11 *13:A 3.34064
23 *1:5 *1:12 4.52095
24 *1:12 *14:A 2.99253
25 *1:9 *1:13 2.92854
26 *1:13 *15:A2 3.26512
27 *1:4 *1:14 3.49108
28 *1:14 *16:A 4.06819
29 *1:3 *1:15 2.15437
30 *1:15 *17:B1 2.11438
*END
