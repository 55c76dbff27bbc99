*SPEF "ieee 1481-1999"
*DESIGN "case_s11_678087"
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

*PORTS
in I

*D_NET *1 0.0073958
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_8
*I *8:A I *D sky130_fd_sc_hd__inv_8
*I *9:A I *D sky130_fd_sc_hd__inv_8
*I *10:A I *D sky130_fd_sc_hd__inv_1
*I *11:A I *D sky130_fd_sc_hd__inv_1
*I *12:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.000547209
2 *1:1 0.000550005
3 *3:A 0.000229122
4 *1:2 0.000325219
5 *4:A 0.000124021
6 *1:3 0.000587886
7 *5:A1 0.000175862
8 *1:4 0.000913613
9 *6:A 0.000101141
10 *1:5 0.000315896
11 *7:A 0.000143718
12 *1:6 0.000476617
13 *8:A 0.000108065
14 *1:7 0.000454715
15 *9:A 0.000149773
16 *1:8 0.00057272
17 *10:A 0.000174957
18 *1:9 0.000389197
19 *11:A 0.00020735
20 *1:10 0.000273543
21 *12:A1 0.00014235
22 *1:11 0.00028312
23 *13:A 0.000149697
*RES
1 *2:Y *1:1 2.52202
2 *1:1 *3:A 4.82809
3 *1:1 *1:2 4.23967
4 *1:2 *4:A 2.61339
5 *2:Y *1:3 4.13242
6 *1:3 *5:A1 3.70579
7 *2:Y *1:4 4.87641
8 *1:4 *6:A 2.13126
9 *1:4 *1:5 3.62816
10 *1:5 *7:A 3.02844
11 *1:4 *1:6 4.95466
12 *1:6 *8:A 2.27716
13 *1:4 *1:7 3.66126
14 *1:7 *9:A 3.15603
15 *1:3 *1:8 4.5498
16 *1:8 *10:A 3.68671
17 *1:8 *1:9 3.8319
18 *1:9 *11:A 4.3693
19 *1:7 *1:10 2.76452
20 *1:10 *12:A1 2.99961
21 *1:6 *1:11 2.81151
22 *1:11 *13:A 3.15442
*END
