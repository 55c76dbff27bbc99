*SPEF "ieee 1481-1999"
*DESIGN "case_s09_646411"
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
*11 sink9

*PORTS
in I

*D_NET *1 0.0326273
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:B I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__inv_2
*I *9:B I *D sky130_fd_sc_hd__nand2_1
*I *10:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *11:A1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00485903
2 *1:1 0.003326
3 *3:A 0.000827707
4 *1:2 0.00206422
5 *4:B 0.0010169
6 *1:3 0.00318169
7 *5:A 0.000855416
8 *1:4 0.00275418
9 *6:B 0.000749375
10 *1:5 0.00146453
11 *7:B 0.00062221
12 *1:6 0.00200075
13 *8:A 0.00104503
14 *1:7 0.00151488
15 *9:B 0.000641142
16 *1:8 0.00145639
17 *10:A1 0.000470903
18 *1:9 0.00234737
19 *11:A1 0.00142955
*RES
1 *2:Y *1:1 31.165
2 *1:1 *3:A 17.4415
3 *2:Y *1:2 22.0691
4 *1:2 *4:B 21.4283
5 *2:Y *1:3 11.2675
6 *1:3 *5:A 18.0254
7 *1:1 *1:4 21.4793
8 *1:4 *6:B 15.7909
9 *2:Y *1:5 17.7494
10 *1:5 *7:B 13.1113
11 *2:Y *1:6 20.1391
12 *1:6 *8:A 22.0209
13 *1:3 *1:7 18.4115
14 *1:7 *9:B 13.5102
15 *1:4 *1:8 20.7662
16 *1:8 *10:A1 9.92293
17 *1:3 *1:9 19.3405
18 *1:9 *11:A1 30.1236
*END
