*SPEF "ieee 1481-1999"
*DESIGN "case_s12_1169246_heavy_fast"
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
*12 sink10
*13 sink11
*14 sink12

*PORTS
in I

*D_NET *1 0.308671
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *6:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *7:A I *D sky130_fd_sc_hd__inv_2
*I *8:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*I *11:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *12:A I *D sky130_fd_sc_hd__inv_4
*I *13:A I *D sky130_fd_sc_hd__nand2_1
*I *14:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.0143424
2 *1:1 0.0380546
3 *3:A 0.00369343
4 *1:2 0.0282347
5 *4:A 0.00500249
6 *1:3 0.01317
7 *5:A2 0.00273689
8 *1:4 0.014617
9 *6:B1 0.0081025
10 *1:5 0.0313573
11 *7:A 0.00702865
12 *1:6 0.0135713
13 *8:A1 0.0100038
14 *1:7 0.0153628
15 *9:A2 0.00878211
16 *1:8 0.0149116
17 *10:B 0.0104503
18 *1:9 0.0138035
19 *11:B1 0.00499338
20 *1:10 0.0144765
21 *12:A 0.00798556
22 *1:11 0.0103446
23 *13:A 0.00479425
24 *1:12 0.00790662
25 *14:B1 0.00494457
*RES
1 *2:Y *1:1 12.4511
2 *1:1 *3:A 6.36729
3 *1:1 *1:2 12.4963
4 *1:2 *4:A 8.62404
5 *1:2 *1:3 17.9862
6 *1:3 *5:A2 4.71827
7 *2:Y *1:4 6.12427
8 *1:4 *6:B1 13.9683
9 *1:1 *1:5 15.4082
10 *1:5 *7:A 12.117
11 *2:Y *1:6 6.15022
12 *1:6 *8:A1 17.246
13 *1:5 *1:7 11.3448
14 *1:7 *9:A2 15.1399
15 *1:1 *1:8 7.69104
16 *1:8 *10:B 18.0158
17 *1:5 *1:9 15.1883
18 *1:9 *11:B1 8.60834
19 *1:1 *1:10 11.1901
20 *1:10 *12:A 13.7667
21 *1:2 *1:11 9.56853
22 *1:11 *13:A 8.26504
23 *1:4 *1:12 5.10642
24 *1:12 *14:B1 8.52419
*END
