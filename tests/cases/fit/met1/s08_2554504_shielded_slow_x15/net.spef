*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2554504_shielded_slow_x15"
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

*D_NET *1 0.674796
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.172313
2 *1:1 0.336847
3 *3:A2 0.164619
4 *1:2 0.000127114
5 *4:A2 4.23715e-05
6 *1:3 8.4743e-05
7 *5:B 4.23715e-05
8 *1:4 0.000127114
9 *6:A 4.23715e-05
10 *1:5 0.000127114
11 *7:A 4.23715e-05
12 *1:6 8.4743e-05
13 *8:B 4.23715e-05
14 *1:7 8.4743e-05
15 *9:B 4.23715e-05
16 *1:8 8.4743e-05
17 *10:A 4.23715e-05
*RES
1 *2:Y *1:1 3628.31
2 *1:1 *3:A2 3468.88
3 *2:Y *1:2 0.892857
4 *1:2 *4:A2 0.892857
5 *2:Y *1:3 0.892857
6 *1:3 *5:B 0.892857
7 *1:2 *1:4 0.892857
8 *1:4 *6:A 0.892857
9 *1:4 *1:5 0.892857
10 *1:5 *7:A 0.892857
11 *1:1 *1:6 0.892857
12 *1:6 *8:B 0.892857
13 *1:5 *1:7 0.892857
14 *1:7 *9:B 0.892857
15 *2:Y *1:8 0.892857
16 *1:8 *10:A 0.892857
*END
