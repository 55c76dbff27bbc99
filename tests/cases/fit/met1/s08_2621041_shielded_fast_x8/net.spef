*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2621041_shielded_fast_x8"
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

*D_NET *1 0.519079
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_4
*I *10:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0965116
2 *1:1 0.0238729
3 *3:B1 0.00616918
4 *1:2 0.025017
5 *4:A 0.00819991
6 *1:3 0.0238803
7 *5:A2 0.00569792
8 *1:4 0.0181947
9 *6:A1 0.0134259
10 *1:5 0.0269306
11 *7:A 0.00792539
12 *1:6 0.0142133
13 *8:A2 0.00671773
14 *1:7 0.144139
15 *9:A 0.0776137
16 *1:8 0.0123734
17 *10:A1 0.00819667
*RES
1 *2:Y *1:1 106.695
2 *1:1 *3:B1 129.998
3 *1:1 *1:2 266.359
4 *1:2 *4:A 172.789
5 *2:Y *1:3 282.652
6 *1:3 *5:A2 120.067
7 *1:3 *1:4 100.489
8 *1:4 *6:A1 282.911
9 *2:Y *1:5 242.533
10 *1:5 *7:A 167.005
11 *1:5 *1:6 157.946
12 *1:6 *8:A2 141.557
13 *2:Y *1:7 1401.82
14 *1:7 *9:A 1635.48
15 *1:2 *1:8 88.0117
16 *1:8 *10:A1 172.721
*END
