*SPEF "ieee 1481-1999"
*DESIGN "case_s07_226704"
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

*D_NET *1 0.0152781
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_2
*I *9:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.00210484
2 *1:1 0.00276177
3 *3:A 0.000471595
4 *1:2 0.00097538
5 *4:A1 0.000310021
6 *1:3 0.0015564
7 *5:A2 0.000627923
8 *1:4 0.00121577
9 *6:A 0.000734916
10 *1:5 0.000970611
11 *7:B1 0.000266101
12 *1:6 0.00130204
13 *8:A 0.000649393
14 *1:7 0.000893115
15 *9:A 0.000438191
*RES
1 *2:Y *1:1 1.26705
2 *1:1 *3:A 0.813006
3 *2:Y *1:2 1.14705
4 *1:2 *4:A1 0.53446
5 *1:1 *1:3 0.771692
6 *1:3 *5:A2 1.08251
7 *1:3 *1:4 0.828961
8 *1:4 *6:A 1.26696
9 *2:Y *1:5 1.21454
10 *1:5 *7:B1 0.458744
11 *1:1 *1:6 1.12513
12 *1:6 *8:A 1.11952
13 *1:1 *1:7 0.784266
14 *1:7 *9:A 0.755419
*END
