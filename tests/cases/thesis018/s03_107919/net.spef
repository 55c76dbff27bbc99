*SPEF "ieee 1481-1999"
*DESIGN "case_s03_107919"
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

*PORTS
in I

*D_NET *1 0.0876899
*CONN
*I *2:Y O *D sky130_fd_sc_hd__nand2_1
*I *3:A I *D sky130_fd_sc_hd__inv_8
*I *4:A I *D sky130_fd_sc_hd__inv_2
*I *5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.00955383
2 *1:1 0.0211415
3 *3:A 0.0086329
4 *1:2 0.0182847
5 *4:A 0.00927652
6 *1:3 0.013427
7 *5:A 0.00737349
*RES
1 *2:Y *1:1 6.03447
2 *1:1 *3:A 14.8827
3 *1:1 *1:2 15.5297
4 *1:2 *4:A 15.9923
5 *2:Y *1:3 10.4359
6 *1:3 *5:A 12.7115
*END
