*SPEF "ieee 1481-1999"
*DESIGN "case_s07_923757_heavy_fast"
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

*D_NET *1 0.0830703
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.0070766
2 *1:1 0.0207489
3 *3:B1 0.00219592
4 *1:2 0.00941772
5 *4:A1 0.00488047
6 *1:3 0.00711318
7 *5:A 0.00163454
8 *1:4 0.00444666
9 *6:A 0.0020919
10 *1:5 0.00522969
11 *7:A 0.00180464
12 *1:6 0.0041116
13 *8:A2 0.00206913
14 *1:7 0.00634097
15 *9:A 0.00390836
*RES
1 *2:Y *1:1 99.4993
2 *1:1 *3:B1 46.2727
3 *1:1 *1:2 95.6095
4 *1:2 *4:A1 102.842
5 *1:1 *1:3 72.4075
6 *1:3 *5:A 34.4432
7 *2:Y *1:4 49.6198
8 *1:4 *6:A 44.0808
9 *1:1 *1:5 72.173
10 *1:5 *7:A 38.0277
11 *1:3 *1:6 43.0391
12 *1:6 *8:A2 43.601
13 *1:1 *1:7 51.2603
14 *1:7 *9:A 82.3574
*END
