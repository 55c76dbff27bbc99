*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2532325_shielded_fast_x13"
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

*D_NET *1 0.65541
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:A I *D sky130_fd_sc_hd__inv_1
*I *10:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.0514673
2 *1:1 0.234611
3 *3:A 4.23715e-05
4 *1:2 0.000169486
5 *4:A 4.23715e-05
6 *1:3 0.000127114
7 *5:A 4.23715e-05
8 *1:4 8.4743e-05
9 *6:A2 4.23715e-05
10 *1:5 0.275814
11 *7:A2 0.0925858
12 *1:6 8.4743e-05
13 *8:A 4.23715e-05
14 *1:7 8.4743e-05
15 *9:A 4.23715e-05
16 *1:8 8.4743e-05
17 *10:A 4.23715e-05
*RES
1 *2:Y *1:1 1081.85
2 *1:1 *3:A 0.892857
3 *2:Y *1:2 0.892857
4 *1:2 *4:A 0.892857
5 *2:Y *1:3 0.892857
6 *1:3 *5:A 0.892857
7 *1:3 *1:4 0.892857
8 *1:4 *6:A2 0.892857
9 *1:1 *1:5 3861.01
10 *1:5 *7:A2 1950.98
11 *2:Y *1:6 0.892857
12 *1:6 *8:A 0.892857
13 *1:2 *1:7 0.892857
14 *1:7 *9:A 0.892857
15 *1:2 *1:8 0.892857
16 *1:8 *10:A 0.892857
*END
