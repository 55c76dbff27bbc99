*SPEF "ieee 1481-1999"
*DESIGN "case_s12_313813"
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

*PORTS
in I

*D_NET *1 0.153373
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:A I *D sky130_fd_sc_hd__inv_2
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__inv_1
*I *11:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:B I *D sky130_fd_sc_hd__nand2_1
*I *14:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00387139
2 *1:1 0.0205593
3 *3:A 0.00447575
4 *1:2 0.0121944
5 *4:A1 0.00418025
6 *1:3 0.0124432
7 *5:A 0.00555341
8 *1:4 0.00385938
9 *6:A 0.00214478
10 *1:5 0.00561378
11 *7:A 0.0033028
12 *1:6 0.00472884
13 *8:A 0.00154644
14 *1:7 0.00316916
15 *9:B 0.00166655
16 *1:8 0.0127731
17 *10:A 0.0050226
18 *1:9 0.010314
19 *11:A2 0.00468913
20 *1:10 0.00617139
21 *12:B1 0.0039488
22 *1:11 0.00919101
23 *13:B 0.00384122
24 *1:12 0.00483248
25 *14:A1 0.00327996
*RES
1 *2:Y *1:1 2.53532
2 *1:1 *3:A 7.71597
3 *1:1 *1:2 6.17705
4 *1:2 *4:A1 7.20654
5 *1:2 *1:3 3.65488
6 *1:3 *5:A 9.5738
7 *1:3 *1:4 2.95589
8 *1:4 *6:A 3.69749
9 *1:2 *1:5 3.984
10 *1:5 *7:A 5.69387
11 *1:1 *1:6 5.4863
12 *1:6 *8:A 2.66598
13 *1:3 *1:7 2.59042
14 *1:7 *9:B 2.87304
15 *2:Y *1:8 4.13876
16 *1:8 *10:A 8.65871
17 *1:1 *1:9 9.69691
18 *1:9 *11:A2 8.08382
19 *1:1 *1:10 3.83163
20 *1:10 *12:B1 6.80753
21 *1:8 *1:11 9.22277
22 *1:11 *13:B 6.62207
23 *1:3 *1:12 2.67647
24 *1:12 *14:A1 5.65449
*END
