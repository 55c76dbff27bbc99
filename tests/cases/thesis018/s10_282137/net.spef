*SPEF "ieee 1481-1999"
*DESIGN "case_s10_282137"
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

*PORTS
in I

*D_NET *1 0.205659
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__inv_1
*I *9:A2 I *D sky130_fd_sc_hd__a21oi_1
*I *10:B I *D sky130_fd_sc_hd__nand2_1
*I *11:A I *D sky130_fd_sc_hd__nand2_1
*I *12:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.0267214
2 *1:1 0.0163823
3 *3:A1 0.00255214
4 *1:2 0.0120984
5 *4:A 0.00615174
6 *1:3 0.0221642
7 *5:A 0.00658889
8 *1:4 0.0138158
9 *6:A 0.00348842
10 *1:5 0.0140566
11 *7:A 0.00478698
12 *1:6 0.00936546
13 *8:A 0.0020682
14 *1:7 0.0141394
15 *9:A2 0.00415692
16 *1:8 0.00889021
17 *10:B 0.00513588
18 *1:9 0.0130559
19 *11:A 0.0064709
20 *1:10 0.00844049
21 *12:A 0.00512829
*RES
1 *2:Y *1:1 13.1055
2 *1:1 *3:A1 4.39976
3 *2:Y *1:2 10.2517
4 *1:2 *4:A 10.6053
5 *2:Y *1:3 11.3569
6 *1:3 *5:A 11.3589
7 *1:3 *1:4 5.22386
8 *1:4 *6:A 6.01386
9 *1:3 *1:5 10.2703
10 *1:5 *7:A 8.25252
11 *1:4 *1:6 12.5801
12 *1:6 *8:A 3.56548
13 *1:1 *1:7 10.737
14 *1:7 *9:A2 7.16632
15 *1:7 *1:8 6.47227
16 *1:8 *10:B 8.854
17 *2:Y *1:9 11.3522
18 *1:9 *11:A 11.1555
19 *1:5 *1:10 5.71007
20 *1:10 *12:A 8.84091
*END
