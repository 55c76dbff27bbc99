*SPEF "ieee 1481-1999"
*DESIGN "case_s07_590978"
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

*PORTS
in I

*D_NET *1 0.280981
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.0221611
2 *1:1 0.0263171
3 *3:B1 0.0094268
4 *1:2 0.0242471
5 *4:A 0.0135122
6 *1:3 0.0470367
7 *5:A 0.0125331
8 *1:4 0.0150716
9 *6:A1 0.0097762
10 *1:5 0.0243179
11 *7:A 0.0158613
12 *1:6 0.0203449
13 *8:A 0.00827516
14 *1:7 0.0229541
15 *9:A 0.00914539
*RES
1 *2:Y *1:1 174.163
2 *1:1 *3:B1 198.643
3 *2:Y *1:2 114.621
4 *1:2 *4:A 284.73
5 *1:1 *1:3 181.751
6 *1:3 *5:A 264.099
7 *1:2 *1:4 111.586
8 *1:4 *6:A1 206.005
9 *2:Y *1:5 178.198
10 *1:5 *7:A 334.231
11 *1:3 *1:6 254.335
12 *1:6 *8:A 174.375
13 *1:3 *1:7 290.979
14 *1:7 *9:A 192.713
*END
