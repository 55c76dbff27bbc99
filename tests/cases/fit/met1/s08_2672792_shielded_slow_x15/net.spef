*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2672792_shielded_slow_x15"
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

*D_NET *1 1.13967
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_8
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__inv_2
*I *10:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.072351
2 *1:1 0.080277
3 *3:A 0.0261055
4 *1:2 0.0905792
5 *4:A2 0.0337249
6 *1:3 0.033794
7 *5:A 0.0197563
8 *1:4 0.142192
9 *6:A 0.012686
10 *1:5 0.0592109
11 *7:A 0.0251564
12 *1:6 0.0724936
13 *8:A 0.033721
14 *1:7 0.201921
15 *9:A 0.135507
16 *1:8 0.0607305
17 *10:B1 0.0394687
*RES
1 *2:Y *1:1 464.687
2 *1:1 *3:A 550.098
3 *1:1 *1:2 381.018
4 *1:2 *4:A2 710.655
5 *1:1 *1:3 295.803
6 *1:3 *5:A 416.308
7 *2:Y *1:4 1059.9
8 *1:4 *6:A 267.32
9 *1:4 *1:5 269.571
10 *1:5 *7:A 530.099
11 *1:2 *1:6 817.021
12 *1:6 *8:A 710.574
13 *1:4 *1:7 1399.49
14 *1:7 *9:A 2855.42
15 *1:5 *1:8 448.031
16 *1:8 *10:B1 831.69
*END
