*SPEF "ieee 1481-1999"
*DESIGN "case_s05_155433"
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

*D_NET *1 0.0289349
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_2
*I *3:A I *D sky130_fd_sc_hd__inv_4
*I *4:A I *D sky130_fd_sc_hd__inv_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00178104
2 *1:1 0.00787755
3 *3:A 0.0020951
4 *1:2 0.00341118
5 *4:A 0.00152999
6 *1:3 0.00406219
7 *5:A 0.0014252
8 *1:4 0.00161553
9 *6:B 0.000845829
10 *1:5 0.00278888
11 *7:A 0.00150242
*RES
1 *2:Y *1:1 3.07042
2 *1:1 *3:A 3.61185
3 *1:1 *1:2 3.24307
4 *1:2 *4:A 2.63763
5 *1:1 *1:3 2.32824
6 *1:3 *5:A 2.45697
7 *1:1 *1:4 1.32692
8 *1:4 *6:B 1.45817
9 *1:3 *1:5 2.2178
10 *1:5 *7:A 2.59009
*END
