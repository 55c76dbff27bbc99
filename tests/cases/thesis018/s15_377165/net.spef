*SPEF "ieee 1481-1999"
*DESIGN "case_s15_377165"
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
*17 sink15

*PORTS
in I

*D_NET *1 0.0922652
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A I *D sky130_fd_sc_hd__nand2_1
*I *12:B I *D sky130_fd_sc_hd__nand2_1
*I *13:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *14:A I *D sky130_fd_sc_hd__inv_1
*I *15:A I *D sky130_fd_sc_hd__inv_8
*I *16:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *17:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.00518784
2 *1:1 0.00954359
3 *3:A 0.00163594
4 *1:2 0.00279823
5 *4:A2 0.00183352
6 *1:3 0.00711469
7 *5:A1 0.00262919
8 *1:4 0.00342389
9 *6:A 0.00186897
10 *1:5 0.00441208
11 *7:A1 0.00161919
12 *1:6 0.00363996
13 *8:B 0.00185369
14 *1:7 0.00558918
15 *9:A 0.00183994
16 *1:8 0.00294993
17 *10:A2 0.000929503
18 *1:9 0.00283345
19 *11:A 0.00211326
20 *1:10 0.0022921
21 *12:B 0.00119008
22 *1:11 0.00315291
23 *13:A1 0.00208752
24 *1:12 0.00314875
25 *14:A 0.00177843
26 *1:13 0.00385935
27 *15:A 0.00219995
28 *1:14 0.004377
29 *16:A2 0.00146775
30 *1:15 0.0020627
31 *17:A 0.000832623
*RES
1 *2:Y *1:1 2.34598
2 *1:1 *3:A 2.82028
3 *2:Y *1:2 1.66311
4 *1:2 *4:A2 3.1609
5 *1:1 *1:3 3.34863
6 *1:3 *5:A1 4.53259
7 *1:1 *1:4 2.6806
8 *1:4 *6:A 3.22201
9 *2:Y *1:5 1.95409
10 *1:5 *7:A1 2.7914
11 *1:3 *1:6 1.24277
12 *1:6 *8:B 3.19567
13 *2:Y *1:7 2.9804
14 *1:7 *9:A 3.17196
15 *1:7 *1:8 3.48311
16 *1:8 *10:A2 1.60242
17 *1:3 *1:9 1.24157
18 *1:9 *11:A 3.64316
19 *1:3 *1:10 1.89981
20 *1:10 *12:B 2.05164
21 *1:6 *1:11 1.83667
22 *1:11 *13:A1 3.59878
23 *1:1 *1:12 2.36237
24 *1:12 *14:A 3.06592
25 *1:5 *1:13 2.86072
26 *1:13 *15:A 3.79261
27 *1:1 *1:14 2.89482
28 *1:14 *16:A2 2.53032
29 *1:14 *1:15 2.12059
30 *1:15 *17:A 1.4354
*END
