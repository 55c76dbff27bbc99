*SPEF "ieee 1481-1999"
*DESIGN "case_s12_2140496_heavy_slow"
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

*D_NET *1 0.11794
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:A I *D sky130_fd_sc_hd__inv_4
*I *11:A I *D sky130_fd_sc_hd__inv_8
*I *12:B I *D sky130_fd_sc_hd__nand2_1
*I *13:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *14:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00787873
2 *1:1 0.012129
3 *3:A 0.00328739
4 *1:2 0.00599683
5 *4:A 0.00261611
6 *1:3 0.0101815
7 *5:A1 0.00311222
8 *1:4 0.00487031
9 *6:A 0.00245913
10 *1:5 0.00602624
11 *7:A 0.00103235
12 *1:6 0.00424842
13 *8:A2 0.00250501
14 *1:7 0.00574152
15 *9:A 0.00339101
16 *1:8 0.00620796
17 *10:A 0.00337582
18 *1:9 0.00642628
19 *11:A 0.00129848
20 *1:10 0.00631357
21 *12:B 0.00307757
22 *1:11 0.00594778
23 *13:A1 0.00108851
24 *1:12 0.00558239
25 *14:B1 0.00314571
*RES
1 *2:Y *1:1 3.70217
2 *1:1 *3:A 5.66729
3 *2:Y *1:2 5.8282
4 *1:2 *4:A 4.51004
5 *1:1 *1:3 1.99424
6 *1:3 *5:A1 5.36531
7 *1:3 *1:4 4.15675
8 *1:4 *6:A 4.23942
9 *1:3 *1:5 3.03051
10 *1:5 *7:A 1.77972
11 *1:3 *1:6 3.00555
12 *1:6 *8:A2 4.31852
13 *2:Y *1:7 4.05217
14 *1:7 *9:A 5.84593
15 *1:1 *1:8 4.88246
16 *1:8 *10:A 5.81975
17 *1:1 *1:9 4.66364
18 *1:9 *11:A 2.23851
19 *1:5 *1:10 5.57871
20 *1:10 *12:B 5.30557
21 *1:9 *1:11 4.17644
22 *1:11 *13:A1 1.87654
23 *1:11 *1:12 4.2007
24 *1:12 *14:B1 5.42305
*END
