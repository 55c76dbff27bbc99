*SPEF "ieee 1481-1999"
*DESIGN "case_s10_2317928_heavy_slow"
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

*PORTS
in I

*D_NET *1 0.122581
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__inv_2
*I *11:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.00779961
2 *1:1 0.0117456
3 *3:A 0.00419101
4 *1:2 0.009437
5 *4:A1 0.00479038
6 *1:3 0.0157124
7 *5:B1 0.00152336
8 *1:4 0.00746827
9 *6:A 0.00239842
10 *1:5 0.00546456
11 *7:B 0.00190764
12 *1:6 0.0109799
13 *8:A 0.00244634
14 *1:7 0.00658333
15 *9:A 0.00236596
16 *1:8 0.00505549
17 *10:A 0.00142277
18 *1:9 0.00631126
19 *11:A2 0.0039392
20 *1:10 0.00678759
21 *12:A 0.00425113
*RES
1 *2:Y *1:1 61.2781
2 *1:1 *3:A 88.3135
3 *1:1 *1:2 97.9141
4 *1:2 *4:A1 100.943
5 *2:Y *1:3 103.076
6 *1:3 *5:B1 32.1005
7 *1:3 *1:4 69.3844
8 *1:4 *6:A 50.5398
9 *1:4 *1:5 37.4481
10 *1:5 *7:B 40.1981
11 *1:5 *1:6 37.5037
12 *1:6 *8:A 51.5496
13 *1:6 *1:7 88.8689
14 *1:7 *9:A 49.8557
15 *1:3 *1:8 76.5492
16 *1:8 *10:A 29.9807
17 *1:3 *1:9 49.9842
18 *1:9 *11:A2 83.0073
19 *1:6 *1:10 53.4486
20 *1:10 *12:A 89.5804
*END
