*SPEF "ieee 1481-1999"
*DESIGN "case_s07_2014815_heavy_fast"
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

*D_NET *1 0.0453967
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A I *D sky130_fd_sc_hd__inv_4
*I *8:A I *D sky130_fd_sc_hd__inv_2
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00214123
2 *1:1 0.0086713
3 *3:A 0.00138463
4 *1:2 0.00626818
5 *4:B1 0.00195709
6 *1:3 0.00298986
7 *5:A 0.00234794
8 *1:4 0.00372776
9 *6:A 0.00135807
10 *1:5 0.00260274
11 *7:A 0.000644382
12 *1:6 0.00496598
13 *8:A 0.0019415
14 *1:7 0.00317782
15 *9:A2 0.00121826
*RES
1 *2:Y *1:1 45.1203
2 *1:1 *3:A 29.1771
3 *1:1 *1:2 36.0505
4 *1:2 *4:B1 41.24
5 *1:2 *1:3 13.5266
6 *1:3 *5:A 49.476
7 *1:1 *1:4 49.9343
8 *1:4 *6:A 28.6175
9 *1:2 *1:5 41.2667
10 *1:5 *7:A 13.5785
11 *1:1 *1:6 22.4404
12 *1:6 *8:A 40.9115
13 *1:6 *1:7 41.292
14 *1:7 *9:A2 25.6713
*END
