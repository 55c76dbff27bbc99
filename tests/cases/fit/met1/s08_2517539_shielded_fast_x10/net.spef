*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2517539_shielded_fast_x10"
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

*D_NET *1 0.661843
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *5:B I *D sky130_fd_sc_hd__nand2_1
*I *6:A I *D sky130_fd_sc_hd__inv_4
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__inv_8
*I *10:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.101305
2 *1:1 0.186874
3 *3:A 4.23715e-05
4 *1:2 0.000127114
5 *4:A2 4.23715e-05
6 *1:3 0.131022
7 *5:B 4.23715e-05
8 *1:4 8.4743e-05
9 *6:A 4.23715e-05
10 *1:5 0.0904924
11 *7:A 4.23715e-05
12 *1:6 8.4743e-05
13 *8:B 4.23715e-05
14 *1:7 0.098213
15 *9:A 0.0532583
16 *1:8 8.4743e-05
17 *10:A 4.23715e-05
*RES
1 *2:Y *1:1 2134.71
2 *1:1 *3:A 0.892857
3 *1:1 *1:2 0.892857
4 *1:2 *4:A2 0.892857
5 *1:1 *1:3 1801.33
6 *1:3 *5:B 0.892857
7 *1:2 *1:4 0.892857
8 *1:4 *6:A 0.892857
9 *1:3 *1:5 957.791
10 *1:5 *7:A 0.892857
11 *1:5 *1:6 0.892857
12 *1:6 *8:B 0.892857
13 *1:5 *1:7 947.291
14 *1:7 *9:A 1122.27
15 *1:3 *1:8 0.892857
16 *1:8 *10:A 0.892857
*END
