*SPEF "ieee 1481-1999"
*DESIGN "case_s05_2229212_light_slow"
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

*D_NET *1 0.0751384
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_8
*I *3:B I *D sky130_fd_sc_hd__nand2_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:A I *D sky130_fd_sc_hd__inv_2
*I *7:A I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00504369
2 *1:1 0.0224913
3 *3:B 0.00361847
4 *1:2 0.0041211
5 *4:A 0.00148048
6 *1:3 0.00732685
7 *5:A 0.00491588
8 *1:4 0.00787613
9 *6:A 0.00343639
10 *1:5 0.00958298
11 *7:A 0.00524513
*RES
1 *2:Y *1:1 106.281
2 *1:1 *3:B 76.2488
3 *1:1 *1:2 55.6435
4 *1:2 *4:A 31.1969
5 *1:1 *1:3 50.8042
6 *1:3 *5:A 103.588
7 *1:1 *1:4 93.5547
8 *1:4 *6:A 72.4121
9 *1:1 *1:5 91.4076
10 *1:5 *7:A 110.526
*END
