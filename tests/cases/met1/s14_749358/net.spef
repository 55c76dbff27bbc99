*SPEF "ieee 1481-1999"
*DESIGN "case_s14_749358"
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
*15 sink13
*16 sink14

*PORTS
in I

*D_NET *1 0.00446851
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_2
*I *11:B I *D sky130_fd_sc_hd__nand2_1
*I *12:A I *D sky130_fd_sc_hd__inv_8
*I *13:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__nand2_1
*I *15:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *16:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00013895
2 *1:1 0.000426013
3 *3:B1 9.55835e-05
4 *1:2 0.000517731
5 *4:B1 9.68712e-05
6 *1:3 0.000156789
7 *5:A 6.72299e-05
8 *1:4 0.000329581
9 *6:A 7.60539e-05
10 *1:5 0.000249979
11 *7:A2 9.57677e-05
12 *1:6 0.000222342
13 *8:A 6.60713e-05
14 *1:7 0.000173146
15 *9:A1 8.85311e-05
16 *1:8 0.000151352
17 *10:A 7.21619e-05
18 *1:9 0.000206512
19 *11:B 7.27452e-05
20 *1:10 0.000160752
21 *12:A 6.17238e-05
22 *1:11 0.000147961
23 *13:A2 8.39272e-05
24 *1:12 0.000138353
25 *14:A 7.80635e-05
26 *1:13 0.000182054
27 *15:A2 9.58617e-05
28 *1:14 0.000144285
29 *16:B1 7.21153e-05
*RES
1 *2:Y *1:1 1.41802
2 *1:1 *3:B1 2.01415
3 *1:1 *1:2 1.9564
4 *1:2 *4:B1 2.04128
5 *1:1 *1:3 1.8872
6 *1:3 *5:A 1.41668
7 *1:2 *1:4 1.90627
8 *1:4 *6:A 1.60262
9 *1:1 *1:5 1.70123
10 *1:5 *7:A2 2.01803
11 *2:Y *1:6 1.50994
12 *1:6 *8:A 1.39226
13 *1:6 *1:7 1.78301
14 *1:7 *9:A1 1.86554
15 *1:2 *1:8 1.66871
16 *1:8 *10:A 1.52061
17 *1:5 *1:9 1.54833
18 *1:9 *11:B 1.53289
19 *1:4 *1:10 2.08674
20 *1:10 *12:A 1.30065
21 *1:4 *1:11 1.34933
22 *1:11 *13:A2 1.76852
23 *1:9 *1:12 1.27043
24 *1:12 *14:A 1.64496
25 *1:2 *1:13 1.81626
26 *1:13 *15:A2 2.02001
27 *1:2 *1:14 1.52076
28 *1:14 *16:B1 1.51962
*END
