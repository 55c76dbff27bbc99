*SPEF "ieee 1481-1999"
*DESIGN "case_s10_1058380_heavy_slow"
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

*PORTS
in I

*D_NET *1 0.0770696
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A I *D sky130_fd_sc_hd__inv_4
*I *12:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00608623
2 *1:1 0.00301808
3 *3:B1 0.00186402
4 *1:2 0.00728358
5 *4:B 0.00314677
6 *1:3 0.0119193
7 *5:A 0.00281914
8 *1:4 0.00307961
9 *6:A 0.00115938
10 *1:5 0.00407443
11 *7:A 0.00131232
12 *1:6 0.00560971
13 *8:A 0.00215699
14 *1:7 0.00534051
15 *9:A2 0.00228016
16 *1:8 0.00368469
17 *10:A1 0.00276501
18 *1:9 0.00254277
19 *11:A 0.00126401
20 *1:10 0.00330181
21 *12:B1 0.00236103
*RES
1 *2:Y *1:1 1.98954
2 *1:1 *3:B1 3.21348
3 *2:Y *1:2 2.05254
4 *1:2 *4:B 5.42488
5 *1:2 *1:3 5.07911
6 *1:3 *5:A 4.86005
7 *2:Y *1:4 3.31039
8 *1:4 *6:A 1.99871
9 *2:Y *1:5 3.13989
10 *1:5 *7:A 2.26238
11 *1:3 *1:6 5.95232
12 *1:6 *8:A 3.71854
13 *1:3 *1:7 3.07136
14 *1:7 *9:A2 3.93088
15 *1:3 *1:8 1.58548
16 *1:8 *10:A1 4.76673
17 *1:7 *1:9 2.20453
18 *1:9 *11:A 2.17909
19 *1:5 *1:10 1.62184
20 *1:10 *12:B1 4.0703
*END
