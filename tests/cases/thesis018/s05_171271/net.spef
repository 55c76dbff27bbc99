*SPEF "ieee 1481-1999"
*DESIGN "case_s05_171271"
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

*D_NET *1 0.414817
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__inv_4
*I *5:A I *D sky130_fd_sc_hd__nand2_1
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_8
*CAP
1 *2:Y 0.0446211
2 *1:1 0.070617
3 *3:B 0.0160379
4 *1:2 0.0751109
5 *4:A 0.0210864
6 *1:3 0.0465052
7 *5:A 0.0122704
8 *1:4 0.0301505
9 *6:B 0.0151907
10 *1:5 0.054009
11 *7:A 0.0292176
*RES
1 *2:Y *1:1 34.1853
2 *1:1 *3:B 27.6486
3 *1:1 *1:2 34.1165
4 *1:2 *4:A 36.352
5 *1:2 *1:3 59.0189
6 *1:3 *5:A 21.1536
7 *1:1 *1:4 25.7899
8 *1:4 *6:B 26.1881
9 *2:Y *1:5 42.7392
10 *1:5 *7:A 50.3696
*END
