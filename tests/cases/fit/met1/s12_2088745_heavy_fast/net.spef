*SPEF "ieee 1481-1999"
*DESIGN "case_s12_2088745_heavy_fast"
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

*D_NET *1 0.140915
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_2
*I *9:A I *D sky130_fd_sc_hd__inv_4
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A I *D sky130_fd_sc_hd__inv_2
*I *12:A I *D sky130_fd_sc_hd__inv_1
*I *13:A I *D sky130_fd_sc_hd__inv_8
*I *14:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00667524
2 *1:1 0.0104485
3 *3:B1 0.00491584
4 *1:2 0.0167504
5 *4:A2 0.0026047
6 *1:3 0.00419841
7 *5:A 0.00259045
8 *1:4 0.0050122
9 *6:B1 0.00229449
10 *1:5 0.0108368
11 *7:B1 0.00354637
12 *1:6 0.00735083
13 *8:A 0.00362841
14 *1:7 0.00524416
15 *9:A 0.00250541
16 *1:8 0.00723323
17 *10:B1 0.00504619
18 *1:9 0.00911888
19 *11:A 0.00217365
20 *1:10 0.00771993
21 *12:A 0.00232794
22 *1:11 0.00804478
23 *13:A 0.00351862
24 *1:12 0.00530204
25 *14:A1 0.00182759
*RES
1 *2:Y *1:1 43.6012
2 *1:1 *3:B1 103.587
3 *1:1 *1:2 72.9841
4 *1:2 *4:A2 54.8866
5 *1:2 *1:3 33.8832
6 *1:3 *5:A 54.5863
7 *1:2 *1:4 57.2679
8 *1:4 *6:B1 48.3498
9 *1:2 *1:5 55.5065
10 *1:5 *7:B1 74.7296
11 *1:2 *1:6 78.4392
12 *1:6 *8:A 76.4583
13 *1:5 *1:7 57.7113
14 *1:7 *9:A 52.7944
15 *2:Y *1:8 46.0855
16 *1:8 *10:B1 106.334
17 *2:Y *1:9 50.9748
18 *1:9 *11:A 45.8035
19 *1:5 *1:10 40.4067
20 *1:10 *12:A 49.0546
21 *1:9 *1:11 95.3757
22 *1:11 *13:A 74.1448
23 *1:10 *1:12 73.2141
24 *1:12 *14:A1 38.5111
*END
