*SPEF "ieee 1481-1999"
*DESIGN "case_s10_274218"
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

*D_NET *1 0.0151706
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:A I *D sky130_fd_sc_hd__inv_8
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*I *8:A I *D sky130_fd_sc_hd__nand2_1
*I *9:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *10:A I *D sky130_fd_sc_hd__inv_4
*I *11:B I *D sky130_fd_sc_hd__nand2_1
*I *12:A I *D sky130_fd_sc_hd__inv_2
*CAP
1 *2:Y 0.000993266
2 *1:1 0.00111149
3 *3:A 0.000322391
4 *1:2 0.0015248
5 *4:B 0.0003202
6 *1:3 0.00121792
7 *5:A 0.000214152
8 *1:4 0.00104752
9 *6:A 0.000348753
10 *1:5 0.00074306
11 *7:A 0.0004288
12 *1:6 0.00101106
13 *8:A 0.000472
14 *1:7 0.000859743
15 *9:B1 0.000328377
16 *1:8 0.00103531
17 *10:A 0.000355713
18 *1:9 0.000950926
19 *11:B 0.000567659
20 *1:10 0.000846542
21 *12:A 0.000470945
*RES
1 *2:Y *1:1 0.444314
2 *1:1 *3:A 0.555786
3 *2:Y *1:2 0.605582
4 *1:2 *4:B 0.552009
5 *2:Y *1:3 0.662444
6 *1:3 *5:A 0.369188
7 *1:3 *1:4 0.557127
8 *1:4 *6:A 0.601232
9 *1:2 *1:5 0.541769
10 *1:5 *7:A 0.73923
11 *1:2 *1:6 0.929314
12 *1:6 *8:A 0.813704
13 *1:1 *1:7 0.916047
14 *1:7 *9:B1 0.566106
15 *1:3 *1:8 0.510865
16 *1:8 *10:A 0.613231
17 *1:8 *1:9 0.660732
18 *1:9 *11:B 0.978616
19 *1:4 *1:10 0.64751
20 *1:10 *12:A 0.811885
*END
