*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2643220_shielded_slow_x10"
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

*D_NET *1 0.522117
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.131989
2 *1:1 0.0233716
3 *3:A 0.00854164
4 *1:2 0.0151421
5 *4:A 0.0056069
6 *1:3 0.183121
7 *5:A 0.0657901
8 *1:4 0.0189136
9 *6:A 0.00810128
10 *1:5 0.0142298
11 *7:A 0.00806986
12 *1:6 0.0118917
13 *8:A 0.00270838
14 *1:7 0.0106676
15 *9:A2 0.00349626
16 *1:8 0.00658768
17 *10:A2 0.00388829
*RES
1 *2:Y *1:1 209.607
2 *1:1 *3:A 179.99
3 *1:1 *1:2 102.891
4 *1:2 *4:A 118.149
5 *2:Y *1:3 2378.17
6 *1:3 *5:A 1386.34
7 *1:2 *1:4 98.0355
8 *1:4 *6:A 170.711
9 *1:4 *1:5 129.804
10 *1:5 *7:A 170.049
11 *2:Y *1:6 193.512
12 *1:6 *8:A 57.0713
13 *1:3 *1:7 94.2339
14 *1:7 *9:A2 73.6736
15 *1:7 *1:8 56.8818
16 *1:8 *10:A2 81.9346
*END
