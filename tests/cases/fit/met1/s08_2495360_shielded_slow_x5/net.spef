*SPEF "ieee 1481-1999"
*DESIGN "case_s08_2495360_shielded_slow_x5"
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

*D_NET *1 0.500909
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_2
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_1
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:A I *D sky130_fd_sc_hd__inv_4
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.0311153
2 *1:1 0.0951934
3 *3:A 0.00705664
4 *1:2 0.13588
5 *4:A 0.00444323
6 *1:3 0.084881
7 *5:A 0.0196793
8 *1:4 0.0195855
9 *6:A 0.0119956
10 *1:5 0.0220377
11 *7:B1 0.00503961
12 *1:6 0.016141
13 *8:A 0.0117014
14 *1:7 0.012279
15 *9:A2 0.00754724
16 *1:8 0.012849
17 *10:A 0.00348365
*RES
1 *2:Y *1:1 494.828
2 *1:1 *3:A 148.698
3 *1:1 *1:2 1362.4
4 *1:2 *4:A 93.6283
5 *1:2 *1:3 1307.55
6 *1:3 *5:A 414.685
7 *1:3 *1:4 66.3841
8 *1:4 *6:A 252.773
9 *2:Y *1:5 160.837
10 *1:5 *7:B1 106.195
11 *1:4 *1:6 93.5517
12 *1:6 *8:A 246.573
13 *1:2 *1:7 99.7092
14 *1:7 *9:A2 159.036
15 *1:5 *1:8 197.348
16 *1:8 *10:A 73.408
*END
