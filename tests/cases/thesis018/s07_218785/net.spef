*SPEF "ieee 1481-1999"
*DESIGN "case_s07_218785"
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

*D_NET *1 0.0382536
*CONN
*I *2:Y O *D sky130_fd_sc_hd__a21oi_1
*I *3:A I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A1 I *D sky130_fd_sc_hd__a21oi_1
*I *6:A I *D sky130_fd_sc_hd__nand2_1
*I *7:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *8:B I *D sky130_fd_sc_hd__nand2_1
*I *9:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.00150204
2 *1:1 0.0052419
3 *3:A 0.000695783
4 *1:2 0.00824981
5 *4:A 0.0014624
6 *1:3 0.00240356
7 *5:A1 0.00143203
8 *1:4 0.00229763
9 *6:A 0.000748573
10 *1:5 0.00302366
11 *7:B1 0.00160711
12 *1:6 0.00334462
13 *8:B 0.00211518
14 *1:7 0.00277627
15 *9:A 0.00135302
*RES
1 *2:Y *1:1 2.58943
2 *1:1 *3:A 1.1995
3 *1:1 *1:2 2.79425
4 *1:2 *4:A 2.52111
5 *1:2 *1:3 1.67488
6 *1:3 *5:A1 2.46874
7 *1:2 *1:4 2.6705
8 *1:4 *6:A 1.2905
9 *1:2 *1:5 2.44205
10 *1:5 *7:B1 2.77058
11 *1:2 *1:6 2.11948
12 *1:6 *8:B 3.64647
13 *1:1 *1:7 2.4536
14 *1:7 *9:A 2.33254
*END
