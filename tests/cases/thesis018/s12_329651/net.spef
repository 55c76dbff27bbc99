*SPEF "ieee 1481-1999"
*DESIGN "case_s12_329651"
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

*D_NET *1 0.0541118
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:A I *D sky130_fd_sc_hd__inv_8
*I *10:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A I *D sky130_fd_sc_hd__nand2_1
*I *12:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *13:A I *D sky130_fd_sc_hd__inv_2
*I *14:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00262796
2 *1:1 0.00518016
3 *3:B 0.000686404
4 *1:2 0.00354948
5 *4:A 0.000891316
6 *1:3 0.00515429
7 *5:A 0.00136034
8 *1:4 0.00200356
9 *6:A 0.00138075
10 *1:5 0.00438061
11 *7:A 0.00104887
12 *1:6 0.00321317
13 *8:A 0.000782451
14 *1:7 0.00253633
15 *9:A 0.00131075
16 *1:8 0.00244716
17 *10:A1 0.00108761
18 *1:9 0.00306135
19 *11:A 0.00166968
20 *1:10 0.00167621
21 *12:A2 0.00119331
22 *1:11 0.0016309
23 *13:A 0.00102803
24 *1:12 0.00281397
25 *14:B 0.0013971
*RES
1 *2:Y *1:1 2.08785
2 *1:1 *3:B 1.18333
3 *1:1 *1:2 1.16504
4 *1:2 *4:A 1.53658
5 *1:1 *1:3 2.70285
6 *1:3 *5:A 2.34515
7 *1:2 *1:4 1.07369
8 *1:4 *6:A 2.38035
9 *1:3 *1:5 2.79841
10 *1:5 *7:A 1.8082
11 *1:1 *1:6 1.79127
12 *1:6 *8:A 1.34891
13 *1:5 *1:7 2.11283
14 *1:7 *9:A 2.25967
15 *1:2 *1:8 2.3438
16 *1:8 *10:A1 1.87498
17 *1:6 *1:9 2.39917
18 *1:9 *11:A 2.87845
19 *1:5 *1:10 0.832503
20 *1:10 *12:A2 2.05721
21 *1:3 *1:11 1.03933
22 *1:11 *13:A 1.77226
23 *2:Y *1:12 2.44262
24 *1:12 *14:B 2.40852
*END
