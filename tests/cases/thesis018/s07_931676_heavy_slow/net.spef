*SPEF "ieee 1481-1999"
*DESIGN "case_s07_931676_heavy_slow"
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

*D_NET *1 0.0414659
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_8
*I *5:A I *D sky130_fd_sc_hd__inv_4
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*I *8:A I *D sky130_fd_sc_hd__inv_8
*I *9:B1 I *D sky130_fd_sc_hd__a21oi_1
*CAP
1 *2:Y 0.00324383
2 *1:1 0.00517135
3 *3:B 0.000995377
4 *1:2 0.00382243
5 *4:A 0.00115598
6 *1:3 0.00351773
7 *5:A 0.00175095
8 *1:4 0.00254887
9 *6:A 0.00123043
10 *1:5 0.00490896
11 *7:A 0.00216859
12 *1:6 0.00480593
13 *8:A 0.00166398
14 *1:7 0.00308455
15 *9:B1 0.00139699
*RES
1 *2:Y *1:1 3.37523
2 *1:1 *3:B 1.71598
3 *1:1 *1:2 1.551
4 *1:2 *4:A 1.99284
5 *1:2 *1:3 3.04583
6 *1:3 *5:A 3.01855
7 *1:1 *1:4 2.27293
8 *1:4 *6:A 2.12119
9 *2:Y *1:5 2.21696
10 *1:5 *7:A 3.73854
11 *1:5 *1:6 2.5073
12 *1:6 *8:A 2.86862
13 *1:6 *1:7 2.90926
14 *1:7 *9:B1 2.40835
*END
