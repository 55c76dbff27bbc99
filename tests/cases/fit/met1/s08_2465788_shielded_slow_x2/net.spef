*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2465788_shielded_slow_x2"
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

*D_NET *1 0.138951
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A I *D sky130_fd_sc_hd__nand2_1
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.034346
2 *1:1 0.000946684
3 *3:A 0.000214867
4 *1:2 0.000595258
5 *4:A 0.000234217
6 *1:3 0.000292317
7 *5:B1 0.000115772
8 *1:4 0.000313798
9 *6:A 0.000194771
10 *1:5 0.000411248
11 *7:B1 0.000175309
12 *1:6 0.000275987
13 *8:A 0.000148105
14 *1:7 0.000335137
15 *9:A 0.000213745
16 *1:8 0.0669615
17 *10:B1 0.0331759
*RES
1 *2:Y *1:1 4.27946
2 *1:1 *3:A 4.52769
3 *1:1 *1:2 4.91314
4 *1:2 *4:A 4.93546
5 *1:1 *1:3 3.72018
6 *1:3 *5:B1 2.43955
7 *1:1 *1:4 2.50817
8 *1:4 *6:A 4.10423
9 *2:Y *1:5 4.97174
10 *1:5 *7:B1 3.69414
11 *1:2 *1:6 2.69475
12 *1:6 *8:A 3.12089
13 *2:Y *1:7 2.55799
14 *1:7 *9:A 4.50406
15 *2:Y *1:8 711.934
16 *1:8 *10:B1 699.087
*END
