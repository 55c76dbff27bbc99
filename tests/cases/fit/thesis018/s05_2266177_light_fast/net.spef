*SPEF "ieee 1481-1999"
*DESIGN "case_s05_2266177_light_fast"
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

*PORTS
in I

*D_NET *1 0.0209785
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_4
*CAP
1 *2:Y 0.00118915
2 *1:1 0.0043483
3 *3:B1 0.00114625
4 *1:2 0.00417219
5 *4:A 0.000983735
6 *1:3 0.00191645
7 *5:A 0.0010575
8 *1:4 0.00232719
9 *6:A2 0.000914798
10 *1:5 0.00177255
11 *7:A 0.00115043
*RES
1 *2:Y *1:1 2.05003
2 *1:1 *3:B1 1.97608
3 *1:1 *1:2 1.98935
4 *1:2 *4:A 1.69591
5 *1:1 *1:3 1.48079
6 *1:3 *5:A 1.82308
7 *1:2 *1:4 2.43489
8 *1:4 *6:A2 1.57707
9 *1:2 *1:5 1.0725
10 *1:5 *7:A 1.98329
*END
