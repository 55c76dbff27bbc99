*SPEF "ieee 1481-1999"
*DESIGN "case_s07_2022208_heavy_slow"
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

*D_NET *1 0.073356
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00371147
2 *1:1 0.00824477
3 *3:A1 0.00252215
4 *1:2 0.00972231
5 *4:A 0.00465484
6 *1:3 0.00946553
7 *5:B1 0.00229678
8 *1:4 0.00703198
9 *6:A 0.00173922
10 *1:5 0.00644688
11 *7:A 0.00347277
12 *1:6 0.0057855
13 *8:B1 0.0018648
14 *1:7 0.00426196
15 *9:B 0.00213505
*RES
1 *2:Y *1:1 78.2085
2 *1:1 *3:A1 53.147
3 *1:1 *1:2 42.3793
4 *1:2 *4:A 98.0873
5 *1:2 *1:3 64.4031
6 *1:3 *5:B1 48.3981
7 *1:3 *1:4 48.8588
8 *1:4 *6:A 36.6492
9 *1:4 *1:5 62.6707
10 *1:5 *7:A 73.1786
11 *1:3 *1:6 37.799
12 *1:6 *8:B1 39.2954
13 *1:6 *1:7 44.8184
14 *1:7 *9:B 44.9901
*END
