*SPEF "ieee 1481-1999"
*DESIGN "case_s07_242542"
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

*D_NET *1 0.027047
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.0027715
2 *1:1 0.00319694
3 *3:A 0.000550511
4 *1:2 0.00386117
5 *4:A 0.000782222
6 *1:3 0.00293305
7 *5:B1 0.00169885
8 *1:4 0.00145348
9 *6:A 0.000955285
10 *1:5 0.00338722
11 *7:A2 0.00154804
12 *1:6 0.00160466
13 *8:A 0.000706335
14 *1:7 0.00106424
15 *9:A 0.000533475
*RES
1 *2:Y *1:1 1.7352
2 *1:1 *3:A 0.949053
3 *1:1 *1:2 2.82711
4 *1:2 *4:A 1.34851
5 *2:Y *1:3 2.12771
6 *1:3 *5:B1 2.92873
7 *1:2 *1:4 0.858864
8 *1:4 *6:A 1.64686
9 *1:2 *1:5 1.62198
10 *1:5 *7:A2 2.66874
11 *1:5 *1:6 1.54867
12 *1:6 *8:A 1.21769
13 *2:Y *1:7 0.915011
14 *1:7 *9:A 0.919683
*END
