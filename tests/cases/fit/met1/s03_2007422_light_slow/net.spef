*SPEF "ieee 1481-1999"
*DESIGN "case_s03_2007422_light_slow"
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

*D_NET *1 0.00496293
*CONN
*I *2:Y O *D sky130_fd_sc_hd__inv_1
*I *3:B1 I *D sky130_fd_sc_hd__a21oi_1
*I *4:A I *D sky130_fd_sc_hd__nand2_1
*I *5:A I *D sky130_fd_sc_hd__inv_1
*CAP
1 *2:Y 0.000510007
2 *1:1 0.000943428
3 *3:B1 0.000681928
4 *1:2 0.000990893
5 *4:A 0.000508506
6 *1:3 0.000781021
7 *5:A 0.000547142
*RES
1 *2:Y *1:1 5.51036
2 *1:1 *3:B1 14.3697
3 *2:Y *1:2 5.23657
4 *1:2 *4:A 10.7153
5 *1:2 *1:3 4.92833
6 *1:3 *5:A 11.5294
*END
