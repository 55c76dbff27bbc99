*SPEF "ieee 1481-1999"
*DESIGN "case_s13_733520"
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

*PORTS
in I

*D_NET *1 0.0352464
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_2
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__nand2_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_8
*I *13:A I *D sky130_fd_sc_hd__inv_4
*I *14:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *15:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.00387582
2 *1:1 0.00175714
3 *3:B 0.000698932
4 *1:2 0.00304111
5 *4:B 0.00043614
6 *1:3 0.00150846
7 *5:A 0.00059215
8 *1:4 0.00115144
9 *6:A 0.000474905
10 *1:5 0.00233438
11 *7:B1 0.000476544
12 *1:6 0.00158337
13 *8:A 0.000526754
14 *1:7 0.00307173
15 *9:A2 0.000750561
16 *1:8 0.00174333
17 *10:A 0.000732401
18 *1:9 0.00144419
19 *11:B1 0.00059481
20 *1:10 0.0017006
21 *12:A 0.000689704
22 *1:11 0.0014304
23 *13:A 0.000932173
24 *1:12 0.00136341
25 *14:A1 0.000823633
26 *1:13 0.000926313
27 *15:A 0.000585969
*RES
1 *2:Y *1:1 15.2144
2 *1:1 *3:B 14.728
3 *2:Y *1:2 14.9561
4 *1:2 *4:B 9.1904
5 *2:Y *1:3 19.3085
6 *1:3 *5:A 12.4779
7 *1:1 *1:4 7.08435
8 *1:4 *6:A 10.0073
9 *1:2 *1:5 18.6337
10 *1:5 *7:B1 10.0418
11 *2:Y *1:6 22.2652
12 *1:6 *8:A 11.0998
13 *1:5 *1:7 20.5149
14 *1:7 *9:A2 15.8159
15 *1:2 *1:8 21.3024
16 *1:8 *10:A 15.4332
17 *1:7 *1:9 17.8983
18 *1:9 *11:B1 12.5339
19 *2:Y *1:10 9.92758
20 *1:10 *12:A 14.5335
21 *1:7 *1:11 10.4986
22 *1:11 *13:A 19.6429
23 *1:10 *1:12 11.3742
24 *1:12 *14:A1 17.3557
25 *1:4 *1:13 7.17177
26 *1:13 *15:A 12.3476
*END
