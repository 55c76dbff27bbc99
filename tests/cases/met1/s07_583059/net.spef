*SPEF "ieee 1481-1999"
*DESIGN "case_s07_583059"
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

*D_NET *1 0.0267758
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*I *6:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.00141006
2 *1:1 0.00543879
3 *3:A 0.00143385
4 *1:2 0.0032521
5 *4:A 0.000410398
6 *1:3 0.00254089
7 *5:A 0.000796658
8 *1:4 0.0022185
9 *6:A1 0.00100402
10 *1:5 0.0021804
11 *7:A 0.000758233
12 *1:6 0.00149865
13 *8:A2 0.000919209
14 *1:7 0.00205899
15 *9:A 0.000855077
*RES
1 *2:Y *1:1 29.7129
2 *1:1 *3:A 30.2142
3 *1:1 *1:2 29.9126
4 *1:2 *4:A 8.64797
5 *1:1 *1:3 11.3855
6 *1:3 *5:A 16.7873
7 *1:1 *1:4 13.3817
8 *1:4 *6:A1 21.1568
9 *1:2 *1:5 29.968
10 *1:5 *7:A 15.9776
11 *1:4 *1:6 12.21
12 *1:6 *8:A2 19.3697
13 *1:3 *1:7 25.3691
14 *1:7 *9:A 18.0183
*END
