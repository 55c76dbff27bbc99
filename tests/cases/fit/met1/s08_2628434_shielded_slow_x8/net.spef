*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2628434_shielded_slow_x8"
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

*PORTS
in I

*D_NET *1 1.38521
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0379472
2 *1:1 0.222604
3 *3:A 0.0415588
4 *1:2 0.162263
5 *4:A1 0.0604274
6 *1:3 0.101634
7 *5:B 0.0699336
8 *1:4 0.112161
9 *6:A 0.0474173
10 *1:5 0.142355
11 *7:A1 0.0652497
12 *1:6 0.0922751
13 *8:A1 0.0189698
14 *1:7 0.0632579
15 *9:A 0.0322009
16 *1:8 0.0772014
17 *10:A1 0.0377535
*RES
1 *2:Y *1:1 799.629
2 *1:1 *3:A 875.732
3 *1:1 *1:2 781.613
4 *1:2 *4:A1 1273.33
5 *1:1 *1:3 668.003
6 *1:3 *5:B 1473.65
7 *1:2 *1:4 1364.28
8 *1:4 *6:A 999.183
9 *1:1 *1:5 734.508
10 *1:5 *7:A1 1374.95
11 *1:5 *1:6 890.262
12 *1:6 *8:A1 399.734
13 *1:6 *1:7 654.436
14 *1:7 *9:A 678.542
15 *1:1 *1:8 831.251
16 *1:8 *10:A1 795.547
*END
