*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2458395_shielded_fast_x2"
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

*D_NET *1 0.268904
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0267427
2 *1:1 0.0865566
3 *3:A2 0.0489135
4 *1:2 0.0139496
5 *4:A 0.00588723
6 *1:3 0.0133293
7 *5:A 0.00478923
8 *1:4 0.00982701
9 *6:A 0.00257582
10 *1:5 0.00509283
11 *7:A 0.0027954
12 *1:6 0.0116864
13 *8:A 0.00494526
14 *1:7 0.0106714
15 *9:B 0.00743394
16 *1:8 0.00831409
17 *10:A2 0.0053935
*RES
1 *2:Y *1:1 487.953
2 *1:1 *3:A2 1030.71
3 *1:1 *1:2 101.672
4 *1:2 *4:A 124.056
5 *2:Y *1:3 75.5713
6 *1:3 *5:A 100.919
7 *1:3 *1:4 104.386
8 *1:4 *6:A 54.278
9 *1:4 *1:5 48.4116
10 *1:5 *7:A 58.905
11 *1:1 *1:6 142.051
12 *1:6 *8:A 104.207
13 *1:2 *1:7 68.2194
14 *1:7 *9:B 156.649
15 *1:1 *1:8 61.5431
16 *1:8 *10:A2 113.652
*END
