*SPEF "ieee 1481-1999"
*DESIGN "case_s05_2273570_light_slow"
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

*D_NET *1 0.0502746
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:B I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_2
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*I *7:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.00366346
2 *1:1 0.00837043
3 *3:A 0.00137768
4 *1:2 0.00990288
5 *4:B 0.00243408
6 *1:3 0.00547566
7 *5:A 0.00212677
8 *1:4 0.0045408
9 *6:B 0.00254528
10 *1:5 0.00631186
11 *7:A 0.00352572
*RES
1 *2:Y *1:1 6.31562
2 *1:1 *3:A 2.37506
3 *1:1 *1:2 5.73952
4 *1:2 *4:B 4.19623
5 *1:2 *1:3 2.33315
6 *1:3 *5:A 3.66645
7 *1:3 *1:4 3.44016
8 *1:4 *6:B 4.38794
9 *1:2 *1:5 4.80317
10 *1:5 *7:A 6.07815
*END
