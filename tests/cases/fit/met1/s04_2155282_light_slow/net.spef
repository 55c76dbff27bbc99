*SPEF "ieee 1481-1999"
*DESIGN "case_s04_2155282_light_slow"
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

*PORTS
in I

*D_NET *1 0.0368402
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_4
*I *3:A I *D sky130_fd_sc_hd__inv_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_8
*I *6:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 *2:Y 0.00445881
2 *1:1 0.00668429
3 *3:A 0.00286338
4 *1:2 0.00517365
5 *4:A 0.00257961
6 *1:3 0.00628
7 *5:A 0.0016602
8 *1:4 0.00426405
9 *6:B 0.00287619
*RES
1 *2:Y *1:1 25.8529
2 *1:1 *3:A 60.3375
3 *1:1 *1:2 54.6619
4 *1:2 *4:A 54.3578
5 *2:Y *1:3 68.1038
6 *1:3 *5:A 34.9839
7 *1:3 *1:4 29.2453
8 *1:4 *6:B 60.6073
*END
